#!/usr/bin/env bash
# OpenSTA's wire capacitance of each routed net within 1% of the routes on the tt SPEF as written, and the same
# SPEF with its capacitance unit turned from FF to PF caught by that comparison
set -euo pipefail
work=$1
rm -rf "$work"
mkdir -p "$work"
corner=tt_025C_1v80
spef=build/views/sampledmacro__$corner.spef
totals=build/views/sampledmacro__$corner.totals.csv
library=build/lib/sm_cells__$corner.lib
for file in "$spef" "$totals" "$library"; do
  [ -s "$file" ] || { echo "spef_sta: no $file; run make ceff first" >&2; exit 1; }
done

src/tools/sta_spef.sh "$corner" "$spef" "$totals" "$work/written.txt" "$library" > "$work/written.out" 2>&1 ||
  { cat "$work/written.out" >&2; echo "spef_sta: the written SPEF fails" >&2; exit 1; }
sed 's/^\*C_UNIT 1 FF$/*C_UNIT 1 PF/' "$spef" > "$work/picofarad.spef"
grep -q '^\*C_UNIT 1 PF$' "$work/picofarad.spef" || { echo "spef_sta: the unit line was not found" >&2; exit 1; }
if src/tools/sta_spef.sh "$corner" "$work/picofarad.spef" "$totals" "$work/picofarad.txt" "$library" > "$work/picofarad.out" 2>&1; then
  cat "$work/picofarad.out" >&2
  echo "spef_sta: a SPEF in PF where FF was meant passes" >&2
  exit 1
fi
grep "sta_spef: $corner" "$work/written.out" "$work/picofarad.out"
