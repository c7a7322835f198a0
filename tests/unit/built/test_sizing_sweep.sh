#!/usr/bin/env bash
# the sizing sweep on one candidate at one load and on the short net at tt: its errors and separation follow from
# the delays it writes, the near-end and wire delays add up to the whole, and a garbled or missing candidates file,
# an unknown key of a net and a driver input left open fail
set -euo pipefail
smceff=$1
work=$2
rm -rf "$work"
mkdir -p "$work"
library=build/lib/sm_cells__tt_025C_1v80.lib
[ -s "$library" ] || { echo "sizing_sweep: no $library" >&2; exit 1; }
"$smceff" sweep --candidates tests/cases/ceff/sizing/small.toml --liberty "$library" --corner tt_025C_1v80 \
  --out "$work/sweep.csv" --jobs 2 --cache build/cache --run-root "$work/run" > "$work/sweep.out"
awk -F, 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
  {
    rows++
    ng = $column["d_ngspice_ns"]; own = $column["d_ceff_ns"]; total = $column["d_total_ns"]
    error = (own - ng) / ng; separation = (total - own) / ng
    d1 = error - $column["error_ceff"]; d2 = separation - $column["separation"]
    d3 = $column["near_ngspice_ns"] + $column["wire_ngspice_ns"] - ng
    slew = $column["slew_ngspice_ns"]
    d4 = ($column["slew_ceff_ns"] - slew) / slew - $column["error_slew"]
    d5 = ($column["slew_rss_ns"] - slew) / slew - $column["error_slew_rss"]
    if (d1 < 0) d1 = -d1; if (d2 < 0) d2 = -d2; if (d3 < 0) d3 = -d3; if (d4 < 0) d4 = -d4; if (d5 < 0) d5 = -d5
    if (!(ng > 0) || !(slew > 0) || d1 > 1e-5 || d2 > 1e-5 || d3 > 1e-5 * ng || d4 > 1e-5 || d5 > 1e-5) {
      print "sizing_sweep: row " NR " does not add up: " $0; bad = 1
    }
  }
  $column["group"] == "net an" { net_rows++ }
  END {
    if (rows != 18) { print "sizing_sweep: " rows " rows, not 18"; bad = 1 }
    if (net_rows != 12) { print "sizing_sweep: " net_rows " rows of net an, not 12"; bad = 1 }
    exit bad
  }' "$work/sweep.csv"
for candidates in tests/cases/ceff/sizing/garbled.toml tests/cases/ceff/sizing/absent.toml \
  tests/cases/ceff/sizing/net_unknown_key.toml tests/cases/ceff/sizing/net_untied.toml; do
  if "$smceff" sweep --candidates "$candidates" --liberty "$library" --corner tt_025C_1v80 --out "$work/bad.csv" \
       --jobs 1 --cache build/cache --run-root "$work/run" > "$work/bad.out" 2>&1; then
    echo "sizing_sweep: $candidates passes" >&2
    exit 1
  fi
done
grep "candidate\|net an" "$work/sweep.out"
