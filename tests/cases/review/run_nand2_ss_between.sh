#!/bin/sh
# runs nand2_ss_between.sp with the kit and cell paths filled in
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
cells=$(cd "$here/../../../cells" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sed -e "s|PDK_ROOT|$PDK_ROOT|g" -e "s|CELLS|$cells|g" "$here/nand2_ss_between.sp" > "$work/nand2_ss_between.sp"
cd "$work"
ngspice -b nand2_ss_between.sp 2>&1
