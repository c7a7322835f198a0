#!/usr/bin/env bash
# OpenSTA reads the block's structural Verilog, a corner's written libraries and its SPEF with no warning,
# and reports each routed net's wire capacitance within 1% of the routes; usage:
#   sta_spef.sh CORNER SPEF TOTALS OUT LIBERTY...
set -euo pipefail
corner=$1 spef=$2 totals=$3 out=$4
shift 4
[ "$#" -gt 0 ] || { echo "sta_spef: no library given" >&2; exit 1; }
for file in "$spef" "$totals" macro/sampledmacro.v "$@"; do
  [ -s "$file" ] || { echo "sta_spef: no $file" >&2; exit 1; }
done
command -v sta > /dev/null || { echo "sta_spef: sta is not on PATH" >&2; exit 1; }

mkdir -p "$(dirname "$out")"
script=${out%.txt}.tcl
{
  for library in "$@"; do echo "read_liberty $library"; done
  echo "read_verilog macro/sampledmacro.v"
  echo "link_design sampledmacro"
  echo "read_spef $spef"
  echo "report_parasitic_annotation"
  tail -n +2 "$totals" | while IFS=, read -r net rest; do echo "report_net -digits 9 $net"; done
} > "$script"
sta -no_init -exit "$script" > "$out" 2>&1 || { cat "$out" >&2; echo "sta_spef: sta failed at $corner" >&2; exit 1; }
if grep -qi "warning\|error" "$out"; then
  grep -i "warning\|error" "$out" >&2
  echo "sta_spef: OpenSTA complains at $corner" >&2
  exit 1
fi

# wire capacitance of each routed net against the routes, in fF
awk -F, -v corner="$corner" '
  FNR == NR { if (FNR > 1) want[$1] = $2; next }
  $1 == "Net" { net = $2 }
  $1 == "Wire" && $2 == "capacitance:" { got[net] = $3 * 1000 }
  END {
    status = 0
    for (net in want) {
      if (!(net in got)) { printf "sta_spef: %s: OpenSTA reports no wire capacitance of %s\n", corner, net; status = 1; continue }
      error = (got[net] - want[net]) / want[net]
      printf "sta_spef: %s %s: OpenSTA %.6g fF, routes %.6g fF (%+.4f%%)\n", corner, net, got[net], want[net], error * 100
      if (error > 0.01 || error < -0.01) status = 1
    }
    exit status
  }' "$totals" FS=' ' <(sed 's/^ *//' "$out")
