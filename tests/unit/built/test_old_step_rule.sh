#!/usr/bin/env bash
# sm_a21oi_1 at ss, B1 to Y fall (A1=1 A2=0) at 5 ns and 0.5 fF, where Y has a knee near its 50% crossing:
# the characteriser's value must lie within 0.2 ps of a run with a sixteenth of the table's cap, and the
# same point under tests/faults/old_step_rule.patch, built from a copy of the sources, must not
set -euo pipefail
smchar=$1
work=$2
top=$(pwd)
bound_ps=0.2

rm -rf "$work"
mkdir -p "$work"
conventions=$top/build/conventions/ss_100C_1v60.json
[ -f "$conventions" ] || { echo "old_step_rule: no $conventions; run make conventions first" >&2; exit 1; }

# fine run
mkdir -p "$work/fine"
sed -e "s|PDK_ROOT|$PDK_ROOT|g" -e "s|CELLS|$top/cells|g" tests/cases/step/a21oi_ss_knee.sp > "$work/fine/knee.sp"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$work/fine/.spiceinit"
(cd "$work/fine" && ngspice -b knee.sp > run.log 2>&1) || { echo "old_step_rule: the fine run failed" >&2; tail "$work/fine/run.log" >&2; exit 1; }
fine=$(awk '$1 == "fall_fine" && $2 == "=" { print $3 }' "$work/fine/run.log")
[ -n "$fine" ] || { echo "old_step_rule: the fine run printed no fall_fine" >&2; exit 1; }

# cell_fall of one point, in ns
sample() {
  local program=$1 folder=$2 tag=$3
  (cd "$folder" && "$program" sample --corner ss_100C_1v60 --cell sm_a21oi_1 --conventions "$conventions" \
    --library cells/library.toml --pin B1 --output Y --state "A1=1 A2=0" --point 5:0.0005 --jobs 1 \
    --cache "$work/cache_$tag" --run-root "$work/run_$tag") > "$work/$tag.csv"
  awk -F, '$1 == "5" && $2 == "0.0005" { print $4 }' "$work/$tag.csv"
}

# patched copy
copy=$work/copy
mkdir -p "$copy"
cp -r CMakeLists.txt src decks cells tests "$copy/"
(cd "$copy" && git apply tests/faults/old_step_rule.patch)
cmake -S "$copy" -B "$copy/build" -DCMAKE_BUILD_TYPE=Release > "$work/cmake.log"
cmake --build "$copy/build" --target smchar -j2 >> "$work/cmake.log" 2>&1 || { tail "$work/cmake.log" >&2; exit 1; }

own=$(sample "$smchar" "$top" own)
old=$(sample "$copy/build/bin/smchar" "$copy" old)
[ -n "$own" ] && [ -n "$old" ] || { echo "old_step_rule: a sample printed no cell_fall" >&2; exit 1; }

awk -v fine="$fine" -v own="$own" -v old="$old" -v bound="$bound_ps" 'BEGIN {
  f = fine * 1e12; o = own * 1e3; p = old * 1e3
  d_own = o - f; if (d_own < 0) d_own = -d_own
  d_old = p - f; if (d_old < 0) d_old = -d_old
  printf "old_step_rule: fine run %.3f ps, characteriser %.3f ps (%.3f ps off), old rule %.3f ps (%.3f ps off), bound %.1f ps\n", f, o, d_own, p, d_old, bound
  status = 0
  if (!(d_own <= bound)) { print "old_step_rule: the characteriser misses the fine run"; status = 1 }
  if (!(d_old > bound)) { print "old_step_rule: the old rule is not caught"; status = 1 }
  exit status
}'
