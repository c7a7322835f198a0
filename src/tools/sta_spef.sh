#!/usr/bin/env bash
# OpenSTA reads the block's structural Verilog, a corner's written libraries and its SPEF with no warning,
# reports each routed net's wire capacitance within 1% of the routes, and gives the Elmore delay of each sink
# and edge within 1% of the engine's on the same SPEF, which holds its resistance. OpenSTA loads each sink with its
# pin capacitance, so STAGES must come from smceff stages --sink-load settled; usage:
#   sta_spef.sh CORNER SPEF TOTALS STAGES OUT LIBERTY...
set -euo pipefail
corner=$1 spef=$2 totals=$3 stages=$4 out=$5
shift 5
[ "$#" -gt 0 ] || { echo "sta_spef: no library given" >&2; exit 1; }
for file in "$spef" "$totals" "$stages" macro/sampledmacro.v "$@"; do
  [ -s "$file" ] || { echo "sta_spef: no $file" >&2; exit 1; }
done
command -v sta > /dev/null || { echo "sta_spef: sta is not on PATH" >&2; exit 1; }

# the engine's Elmore delay of each net, driver, edge and sink, once
elmore=${out%.txt}.elmore.csv
awk -F, -v stages="$stages" '
  NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i
            if (!("sink_load" in column)) { printf "sta_spef: %s has no column sink_load\n", stages > "/dev/stderr"; exit 1 }
            next }
  $column["sink_load"] != "settled" { printf "sta_spef: %s loads sink %s with %s, not its pin capacitance\n", stages, $column["sink"], $column["sink_load"] > "/dev/stderr"; exit 1 }
  { key = $column["net"] "," $column["driver"] "," $column["edge"] "," $column["sink"]
    if (!(key in seen)) { seen[key] = 1; print key "," $column["elmore_ns"] } }
' "$stages" > "$elmore"
[ -s "$elmore" ] || { echo "sta_spef: $stages holds no Elmore delay" >&2; exit 1; }
pin() { case $1 in *:*) echo "[get_pins ${1/://}]" ;; *) echo "[sta::get_port_pin [get_ports $1]]" ;; esac; }

mkdir -p "$(dirname "$out")"
script=${out%.txt}.tcl
{
  for library in "$@"; do echo "read_liberty $library"; done
  echo "read_verilog macro/sampledmacro.v"
  echo "link_design sampledmacro"
  echo "read_spef $spef"
  echo "report_parasitic_annotation"
  tail -n +2 "$totals" | while IFS=, read -r net rest; do echo "report_net -digits 9 $net"; done
  echo "set_delay_calculator dmp_ceff_elmore"
  echo "sta::find_delays"
  while IFS=, read -r net driver edge sink value; do
    echo "puts \"Elmore $net $edge $sink [sta::find_elmore $(pin "$driver") $(pin "$sink") $edge max]\""
  done < "$elmore"
} > "$script"
sta -no_init -exit "$script" > "$out" 2>&1 || { cat "$out" >&2; echo "sta_spef: sta failed at $corner" >&2; exit 1; }
if grep -qi "warning\|error" "$out"; then
  grep -i "warning\|error" "$out" >&2
  echo "sta_spef: OpenSTA complains at $corner" >&2
  exit 1
fi

# wire capacitance of each routed net against the routes, in fF, and each Elmore delay against the engine's
awk -v corner="$corner" '
  FILENAME == ARGV[1] { if (FNR > 1) { split($0, f, ","); want[f[1]] = f[2] } next }
  FILENAME == ARGV[2] { split($0, f, ","); key = f[1] " " f[3] " " f[4]; engine[key] = f[5]; next }
  $1 == "Net" { net = $2 }
  $1 == "Wire" && $2 == "capacitance:" { got[net] = $3 * 1000 }
  $1 == "Elmore" { opensta[$2 " " $3 " " $4] = $5 * 1e9 }
  END {
    status = 0
    for (net in want) {
      if (!(net in got)) { printf "sta_spef: %s: OpenSTA reports no wire capacitance of %s\n", corner, net; status = 1; continue }
      error = (got[net] - want[net]) / want[net]
      printf "sta_spef: %s %s: OpenSTA %.6g fF, routes %.6g fF (%+.4f%%)\n", corner, net, got[net], want[net], error * 100
      if (error > 0.01 || error < -0.01) status = 1
    }
    for (key in engine) {
      if (!(key in opensta)) { printf "sta_spef: %s: OpenSTA gives no Elmore delay of %s\n", corner, key; status = 1; continue }
      if (!(engine[key] > 0)) { printf "sta_spef: %s %s: the engine gives an Elmore delay of %s ns\n", corner, key, engine[key]; status = 1; continue }
      error = (opensta[key] - engine[key]) / engine[key]
      printf "sta_spef: %s %s: Elmore OpenSTA %.6g ps, engine %.6g ps (%+.4f%%)\n", corner, key, opensta[key] * 1e3, engine[key] * 1e3, error * 100
      if (error > 0.01 || error < -0.01) status = 1
    }
    exit status
  }' "$totals" "$elmore" <(sed 's/^ *//' "$out")
