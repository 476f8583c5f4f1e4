#!/usr/bin/env bash
# Build and run one Icarus testbench of the calibration logic: icarus.sh TESTBENCH [PLUSARGS]
set -euo pipefail
cd "$(dirname "$0")/../.."
testbench=$1
shift
run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

case $testbench in
  reset_test) sources=(rtl/calibration_sar.sv) ;;
  logic_test) sources=(model/driver28_model.sv rtl/calibration_sar.sv) ;;
  *) echo "icarus.sh: no testbench $testbench" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -o "$run/$testbench.vvp" "benches/logic/$testbench.sv" "${sources[@]}"
vvp -n "$run/$testbench.vvp" "$@" | tee "$run/$testbench.log"
