#!/bin/sh
# Block benches of bias_dac and strongarm. Their figures are recorded once, CI does not run them.
# Usage: benches/blocks/run_bias_blocks.sh [dac|comparator|offset|all]
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/work_bias
what=${1:-all}

# One folder per run, holding the corner header, the block and the deck.
run() {
    deck=$1 corner=$2 seed=${3:-}
    name=${deck%.sp}_$corner${seed:+_seed$seed}
    dir=$build/$name
    mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    echo "set num_threads=1" >>"$dir/.spiceinit"
    python3 "$root/benches/corner.py" "$corner" ${seed:+--seed "$seed"} >"$dir/corner.spice"
    cp "$root"/circuits/*.spice "$root/benches/blocks/$deck" "$dir/"
    (cd "$dir" && PDK=ihp-sg13g2 ngspice -b "$deck" >run.log 2>&1) || {
        echo "$name: ngspice failed, see $dir/run.log" >&2
        return 1
    }
    if ! grep -q '^figure' "$dir/run.log"; then
        echo "$name: no figures in $dir/run.log" >&2
        return 1
    fi
    grep -E '^(row|figure)' "$dir/run.log" | sed "s/^/$name /"
}

corners="tt slow_cold slow_hot fast_cold fast_hot"

if [ "$what" = dac ] || [ "$what" = all ]; then
    for corner in $corners; do
        run dac_code.sp "$corner"
        run dac_headroom.sp "$corner"
    done
fi

if [ "$what" = comparator ] || [ "$what" = all ]; then
    for corner in $corners; do
        run comparator_decision.sp "$corner"
    done
fi

if [ "$what" = offset ] || [ "$what" = all ]; then
    for seed in 1 2 3 4 5 6 7 8; do
        run comparator_offset.sp tt "$seed"
    done
fi
