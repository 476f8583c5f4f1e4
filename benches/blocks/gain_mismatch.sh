#!/bin/sh
# Gain at 28 GHz at the closest code, with mismatch on in one group of devices at a time.
# Usage: benches/blocks/gain_mismatch.sh CORNER [GROUP ...]   (default: every group, seeds 1 to 8)
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${1:?usage: gain_mismatch.sh CORNER [GROUP ...]}
shift
groups=${*:-all replica x1 x2 stage1 stage2 neut dac sense passives}
seeds=${SEEDS:-1 2 3 4 5 6 7 8}
jobs=${JOBS:-3}
build=$root/build/blocks/gain_mismatch/$corner
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Copy the circuits with mm_ok=0 on every device outside the group. Note that an instance with
# mm_ok=0 draws no random number, so the others take different draws than with all groups on.
prepare() {
    group=$1 dir=$2
    mkdir -p "$dir"
    for cell in transformer input_stage output_stage driver28_core bias_dac strongarm driver28; do
        awk -v group="$group" -v cell="$cell" '
        function member(name) {
            if (cell == "input_stage" && name ~ /^XQ1|^XRe1/) return "stage1"
            if (cell == "output_stage" && name ~ /^XQ2|^XRe2/) return "stage2"
            if (cell == "output_stage" && name ~ /^XQ3|^XRe3/) return "replica"
            if (name ~ /^XX1|^XRx1/) return "x1"
            if (name ~ /^XX2|^XRx2/) return "x2"
            if (name ~ /^XN/) return "neut"
            if (cell == "bias_dac") return "dac"
            if (cell == "strongarm") return "comparator"
            if (cell == "output_stage" && name ~ /^XR(rep|s[0-9]|r[0-9])/) return "sense"
            return "passives"
        }
        /^X/ && / (npn13G2|rppd|cap_cmim|sg13_lv_[np]mos)( |$)/ {
            if (group != "all" && member($1) != group) {
                comment = index($0, ";")
                if (comment) $0 = substr($0, 1, comment - 1) " mm_ok=0 " substr($0, comment)
                else $0 = $0 " mm_ok=0"
            }
        }
        { print }' "$root/circuits/$cell.spice" > "$dir/$cell.spice"
    done
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
    echo "set num_threads=1" >> "$dir/.spiceinit"
    cp "$here/gain_mismatch.sp" "$dir/"
}

# one run: group and seed
run() {
    group=$1 seed=$2
    dir=$build/$group/seed$seed
    prepare "$group" "$dir"
    python3 "$root/benches/corner.py" "$corner" --seed "$seed" > "$dir/corner.spice"
    # A singular matrix that gmin stepping then solved is only a warning, as in tune.py. It
    # shows on the sense and reference strings at some codes of the sweep.
    if ! (cd "$dir" && PDK=ihp-sg13g2 ngspice -b gain_mismatch.sp > log.txt 2>&1) \
        || grep -qiE "^error|fatal|timestep too small" "$dir/log.txt" \
        || ! awk '/singular matrix/ { open = 1 } /gmin stepping completed/ { open = 0 } END { exit open }' "$dir/log.txt" \
        || ! grep -q "^figure s21_28_db" "$dir/log.txt"; then
        echo "$group seed $seed: ngspice failed, see $dir/log.txt" >&2
        return 1
    fi
}

if [ "${1:-}" = "" ] && [ "${GAIN_MISMATCH_RUN:-}" != "" ]; then
    run $GAIN_MISMATCH_RUN
    exit
fi

status=0
for group in $groups; do
    for seed in $seeds; do echo "$group $seed"; done
done | xargs -P "$jobs" -L 1 sh -c 'GAIN_MISMATCH_RUN="$0 $1" sh "'"$here"'/gain_mismatch.sh" "'"$corner"'"' || status=1

# table: group, then gain and closest code of each seed, min, max and sample sigma of the gain;
# a seed whose run gave no gain is left out
for group in $groups; do
    for seed in $seeds; do
        log=$build/$group/seed$seed/log.txt
        [ -f "$log" ] || continue
        awk -v group="$group" -v seed="$seed" '
            /^figure s21_28_db/ { gain = $4 }
            /^figure best_code/ { code = $4 }
            END { if (gain != "") print group, seed, gain, code }' "$log"
    done
done | awk '
    { gain[$1] = gain[$1] " " sprintf("%.2f", $3); code[$1] = code[$1] " " $4
      n[$1]++; sum[$1] += $3; square[$1] += $3 * $3
      if (!($1 in low) || $3 < low[$1]) low[$1] = $3
      if (!($1 in high) || $3 > high[$1]) high[$1] = $3
      if (!($1 in order)) { order[$1] = ++count; name[count] = $1 } }
    END {
      for (i = 1; i <= count; i++) {
        g = name[i]; mean = sum[g] / n[g]
        spread = n[g] > 1 ? (square[g] - n[g] * mean * mean) / (n[g] - 1) : 0
        sigma = spread > 0 ? sqrt(spread) : 0
        printf "%-9s min %.2f max %.2f sigma %.2f |%s | codes%s\n", g, low[g], high[g], sigma, gain[g], code[g]
      } }'
exit $status
