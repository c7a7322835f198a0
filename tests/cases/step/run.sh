#!/usr/bin/env bash
# the a21oi point at ss under the candidate rules for the knee, and the finer runs of the built test
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
cells=$(cd "$here/../../../cells" && pwd)
: "${PDK_ROOT:?set PDK_ROOT}"
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$run/.spiceinit"
for deck in a21oi_ss_candidates a21oi_ss_knee; do
  sed -e "s|PDK_ROOT|$PDK_ROOT|g" -e "s|CELLS|$cells|g" "$here/$deck.sp" > "$run/$deck.sp"
  (cd "$run" && ngspice -b "$deck.sp" > "$deck.log" 2>&1)
  grep -E '^fall_' "$run/$deck.log"
done
