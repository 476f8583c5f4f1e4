#!/bin/sh
# Run one block deck at the given corners (all five by default).
# Usage: benches/blocks/stage_corners.sh DECK [CORNER ...]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
deck=${1:?usage: stage_corners.sh DECK [CORNER ...]}
shift
[ -f "$here/$deck" ] || { echo "stage_corners.sh: no deck $deck" >&2; exit 2; }
corners=${*:-tt slow_cold slow_hot fast_cold fast_hot}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

status=0
for corner in $corners; do
    run="$root/build/blocks/${deck%.sp}/$corner"
    mkdir -p "$run"
    python3 "$root/benches/corner.py" "$corner" > "$run/corner.spice"
    [ -f "$run/tuning.spice" ] || : > "$run/tuning.spice"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
    echo "set num_threads=1" >> "$run/.spiceinit"

    # ngspice exits 0 after a failed analysis, so errors are read from the log too
    if ! (cd "$run" && PDK=ihp-sg13g2 ngspice -b "$here/$deck" > log.txt 2>&1) \
        || grep -qiE "^error|fatal|singular|timestep too small" "$run/log.txt"; then
        echo "$corner: ngspice failed, see $run/log.txt" >&2
        status=1
        continue
    fi
    echo "== $corner"
    grep -E "^[a-z_0-9]+ += |^neut = |^v\(|^i" "$run/log.txt" || true
done
exit $status
