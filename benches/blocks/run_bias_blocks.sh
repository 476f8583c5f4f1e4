#!/bin/sh
# Block benches of bias_dac and strongarm. Their figures are recorded once, CI does not run them.
# Usage: benches/blocks/run_bias_blocks.sh [dac|dac_code|comparator|offset|all] [CORNER ...]
#        benches/blocks/run_bias_blocks.sh offset SEEDS
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/work_bias
what=${1:-all}
[ $# -gt 0 ] && shift

# One folder per run, holding the corner header, the block and the deck.
run() {
    deck=$1 corner=$2 seed=${3:-}
    name=${deck%.sp}_$corner${seed:+_seed$seed}
    dir=$build/$name
    mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    echo "set num_threads=1" >>"$dir/.spiceinit"
    python3 "$root/benches/corner.py" "$corner" ${seed:+--seed "$seed"} >"$dir/corner.spice"
    cp "$root"/circuits/*.spice "$dir/"

    # Decks without a corner include are written for signoff, which supplies the corner and
    # expands $ROOT. Here the header goes in under the title line.
    if grep -q '^\.include corner\.spice' "$root/benches/blocks/$deck"; then
        cp "$root/benches/blocks/$deck" "$dir/"
    else
        sed -e '1a .include corner.spice' -e "s|\$ROOT|$root|g" "$root/benches/blocks/$deck" >"$dir/$deck"
    fi

    (cd "$dir" && PDK=ihp-sg13g2 ngspice -b "$deck" >run.log 2>&1) || {
        echo "$name: ngspice failed, see $dir/run.log" >&2
        return 1
    }
    if grep -aqE 'Transient op|source stepping failed|Timestep too small|^Error' "$dir/run.log"; then
        echo "$name: a simulation did not converge, see $dir/run.log" >&2
        return 1
    fi
    if ! grep -aqE '^(figure|[a-z_]+ = [^ ]+$)' "$dir/run.log"; then
        echo "$name: no figures in $dir/run.log" >&2
        return 1
    fi
    grep -aE '^(row |figure |[a-z_]+ = [^ ]+$)' "$dir/run.log" | sed -e 's/^figure //' -e "s/^/$name /"
}

corners=${*:-tt slow_cold slow_hot fast_cold fast_hot}

if [ "$what" = dac ] || [ "$what" = all ]; then
    for corner in $corners; do
        run dac_code.sp "$corner"
        run dac_headroom.sp "$corner"
    done
fi

if [ "$what" = dac_code ]; then
    for corner in $corners; do
        run dac_code.sp "$corner"
    done
fi

if [ "$what" = comparator ] || [ "$what" = all ]; then
    for corner in $corners; do
        run comparator_decision.sp "$corner"
    done
fi

# offset at tt over seeds 1 to N, then their mean and sample sigma
if [ "$what" = offset ] || [ "$what" = all ]; then
    count=8
    [ "$what" = offset ] && count=${1:-8}
    summary=$build/offset_tt_${count}_seeds.txt
    mkdir -p "$build"
    : >"$summary"
    seed=1
    while [ "$seed" -le "$count" ]; do
        run comparator_offset.sp tt "$seed" | tee -a "$summary"
        seed=$((seed + 1))
    done
    awk -v expected="$count" '$2 == "offset" { n++; x = $4 * 1e3; sum += x; squares += x * x }
        END {
            if (n != expected || n < 2) { printf "offsets found for %d of %d seeds\n", n, expected; exit 1 }
            mean = sum / n; sigma = sqrt((squares - n * mean * mean) / (n - 1))
            printf "offset over %d seeds: mean %.3f mV, sample sigma %.3f mV, standard error %.3f mV\n", n, mean, sigma, sigma / sqrt(n)
        }' "$summary"
fi
