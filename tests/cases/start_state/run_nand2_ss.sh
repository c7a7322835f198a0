#!/bin/sh
# runs nand2_ss.sp with the kit and cell paths filled in and prints its point and both delays
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
cells=$(cd "$here/../../../cells" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sed -e "s|PDK_ROOT|$PDK_ROOT|g" -e "s|CELLS|$cells|g" "$here/nand2_ss.sp" > "$work/nand2_ss.sp"
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$work/.spiceinit"
cd "$work"
ngspice -b nand2_ss.sp > run.log 2>&1 || { cat run.log; exit 1; }
if [ "$(grep -Ec '^fall_(steady|after_edge) +=' run.log)" -ne 2 ]; then
  cat run.log
  exit 1
fi
grep -E '^(slew_ns|load_pf|mid_steady|y_after_edge|mid_after_edge|fall_steady|fall_after_edge) +=' run.log
