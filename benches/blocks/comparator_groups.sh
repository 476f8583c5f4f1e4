#!/bin/sh
# Offset of the StrongARM alone with mismatch in one device group at a time
#
# usage: sh benches/blocks/comparator_groups.sh RUN [OUT] [GROUP ...], where RUN is the folder of
# signoff sim benches/comparator_block.toml offset --schematic --corner tt --samples N --out RUN
set -e

run=${1:?offset run folder of benches/comparator_block.toml}
out=${2:-build/comparator_groups}
shift $(($# < 2 ? $# : 2))
jobs=${JOBS:-3}

# device groups of circuits/strongarm.spice, by instance name
groups="
all .
pair ^XMin[pn]
latch_n ^XMn[pn]
latch_p ^XMp[pn]
precharge ^XMpre
logic ^XM(b[lr][np]|q[np][12]|b[np][12]|o[np])
clock ^XM(tail|g[np][12]|c[np])
passives ^(XC|xr)
"

# a subset, when groups are named
if [ $# -gt 0 ]; then
  groups=$(echo "$groups" | awk -v names=" $* " 'NF && index(names, " " $1 " ")')
fi

samples=$(ls -d "$run"/spec/offset/tt_sample_* | sort -t_ -k3 -n)
rm -rf "$out"
mkdir -p "$out"

echo "$groups" | while read -r group pattern; do
  [ -n "$group" ] || continue
  for sample in $samples; do
    folder="$out/$group/$(basename "$sample")"
    mkdir -p "$folder"

    # Every MOS, hold cap and bench rppd outside the group is drawn at its nominal value. This
    # also changes the order of the draws, so compare the groups' sigmas and not their seeds.
    for file in cells.spice run.sp; do
      awk -v pattern="$pattern" '
        /^[Xx]/ && / (sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd) / && $1 !~ pattern { print $0 " mm_ok=0"; next }
        { print }
      ' "$sample/$file" > "$folder/$file"
    done
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    echo "$folder"
  done
done > "$out/folders"

# one thread a run, JOBS runs at a time
xargs -P "$jobs" -I{} sh -c 'cd {} && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || true' < "$out/folders"

# offsets and statistics, mV
echo "$groups" | while read -r group pattern; do
  [ -n "$group" ] || continue
  for log in "$out/$group"/tt_sample_*/run.log; do
    sample=$(basename "$(dirname "$log")" | sed 's/tt_sample_//')
    offset=$(sed -n 's/^offset = //p' "$log")
    echo "$group $sample ${offset:-missing}"
  done
done | sort -k1,1 -k2,2n > "$out/offsets.txt"

awk '
  $3 == "missing" { lost[$1]++; next }
  { n[$1]++; sum[$1] += $3 * 1e3; square[$1] += ($3 * 1e3) ^ 2 }
  END {
    printf "%-10s %6s %9s %9s %5s\n", "group", "seeds", "mean_mV", "sigma_mV", "lost"
    for (group in n) {
      mean = sum[group] / n[group]
      sigma = n[group] > 1 ? sqrt((square[group] - n[group] * mean ^ 2) / (n[group] - 1)) : 0
      printf "%-10s %6d %+9.3f %9.3f %5d\n", group, n[group], mean, sigma, lost[group]
    }
  }
' "$out/offsets.txt" | tee "$out/summary.txt"
