#!/bin/sh
# runs y_load_elmore.sp with the kit path filled in from PDK_ROOT
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sed "s|PDK_ROOT|$PDK_ROOT|g" "$here/y_load_elmore.sp" > "$work/y_load_elmore.sp"

cd "$work"
ngspice -b y_load_elmore.sp 2>&1
