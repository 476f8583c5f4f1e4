#!/usr/bin/env bash
# calibration_sar through the stock ORFS flow, then OpenSTA on the routed block at slow and fast
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$run"
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# The flow gets 2 threads, as does each timing session.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" DRIVER28_ROOT="$root" \
    WORK_HOME="$run/orfs" NUM_CORES=2 finish > "$run/orfs.log" 2>&1; then
  tail -n 30 "$run/orfs.log"
  echo "flow: ORFS failed, log in $run/orfs.log" >&2
  exit 1
fi

results=$run/orfs/results/ihp-sg13g2/calibration_sar/base
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  mkdir -p "$run/timing/$corner"
  FLOW_RESULTS=$results FLOW_REPORTS=$run/timing/$corner FLOW_LIBERTY=$liberty \
    FLOW_SDC=$root/flow/calibration_sar.sdc \
    openroad -exit -no_init -threads 2 -log "$run/timing/$corner/openroad.log" flow/timing.tcl > /dev/null
done

python3 -m measure.flow_reports "$run"
