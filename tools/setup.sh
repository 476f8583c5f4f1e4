#!/usr/bin/env bash
# Install what the build, the benches and the tests use, where it is missing.
set -euo pipefail

need_apt=()
for tool in ngspice iverilog yosys verilator make patch; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update
  apt-get install -y "${need_apt[@]}"
fi

command -v signoff >/dev/null 2>&1 || { echo "setup: the signoff command is not installed" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2 kit" >&2; exit 1; }
command -v openroad >/dev/null 2>&1 && [ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "setup: OpenROAD or the ORFS flow with the ihp-sg13g2 platform under FLOW_HOME is missing" >&2; exit 1; }

python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
