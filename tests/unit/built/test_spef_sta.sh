#!/usr/bin/env bash
# OpenSTA's wire capacitance of each routed net within 1% of the routes and its Elmore delay of each sink within 1%
# of the engine's on the tt SPEF as written; the same SPEF with its capacitance unit turned from FF to PF, or its
# resistance unit from OHM to KOHM, caught by those comparisons
set -euo pipefail
work=$1
rm -rf "$work"
mkdir -p "$work"
corner=tt_025C_1v80
spef=build/views/sampledmacro__$corner.spef
totals=build/views/sampledmacro__$corner.totals.csv
stages=build/ceff/settled_$corner.csv
library=build/lib/sm_cells__$corner.lib
for file in "$spef" "$totals" "$stages" "$library"; do
  [ -s "$file" ] || { echo "spef_sta: no $file; run make ceff first" >&2; exit 1; }
done

src/tools/sta_spef.sh "$corner" "$spef" "$totals" "$stages" "$work/written.txt" "$library" > "$work/written.out" 2>&1 ||
  { cat "$work/written.out" >&2; echo "spef_sta: the written SPEF fails" >&2; exit 1; }
for fault in "C_UNIT 1 FF/C_UNIT 1 PF/picofarad" "R_UNIT 1 OHM/R_UNIT 1 KOHM/kilohm"; do
  IFS=/ read -r from to name <<< "$fault"
  sed "s/^\*$from\$/*$to/" "$spef" > "$work/$name.spef"
  grep -q "^\*$to\$" "$work/$name.spef" || { echo "spef_sta: the line *$from was not found" >&2; exit 1; }
  if src/tools/sta_spef.sh "$corner" "$work/$name.spef" "$totals" "$stages" "$work/$name.txt" "$library" > "$work/$name.out" 2>&1; then
    cat "$work/$name.out" >&2
    echo "spef_sta: a SPEF with *$to where *$from was meant passes" >&2
    exit 1
  fi
done
grep "sta_spef: $corner" "$work/written.out" "$work/picofarad.out" "$work/kilohm.out" | grep "y_drv"
