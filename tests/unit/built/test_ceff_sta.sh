#!/usr/bin/env bash
# the pi model of each routed net at tt against OpenSTA's reduction of the same SPEF, within 0.5%, and the
# engine's Ceff and driver delay printed beside OpenSTA's at the input slew that OpenSTA's path gives
set -euo pipefail
smceff=$1
work=$2
rm -rf "$work"
mkdir -p "$work"
corner=tt_025C_1v80
spef=build/views/sampledmacro__$corner.spef
library=build/lib/sm_cells__$corner.lib
for file in "$spef" "$library" macro/sampledmacro.v; do
  [ -s "$file" ] || { echo "ceff_sta: no $file; run make ceff first" >&2; exit 1; }
done
command -v sta > /dev/null || { echo "ceff_sta: sta is not on PATH" >&2; exit 1; }

# OpenSTA's pi model, Ceff, input slew and delay of each driver arc; its C2 is the near capacitance
cat > "$work/dcalc.tcl" <<TCL
read_liberty $library
read_verilog macro/sampledmacro.v
link_design sampledmacro
read_spef $spef
set_input_transition 0.2 [all_inputs]
report_dcalc -from u_inv/A -to u_inv/Y -digits 6
report_dcalc -from u_mux/A0 -to u_mux/X -digits 6
report_dcalc -from u_drv/A -to u_drv/X -digits 6
TCL
sta -no_init -exit "$work/dcalc.tcl" > "$work/dcalc.txt" 2>&1 || { cat "$work/dcalc.txt" >&2; exit 1; }
awk '
  $1 == "Cell:" { cell = $2 }
  $2 == "^" || $2 == "v" { edge = ($5 == "^") ? "rise" : "fall" }
  $1 == "Pi" { split($3, a, "="); split($4, b, "="); split($5, c, "="); split($6, d, "=");
               near = a[2]; r = b[2]; far = c[2]; sub(",", "", far); ceff = d[2]; slew = "" }
  $2 == "input_net_transition" && slew == "" { slew = $4 }
  $1 == "Delay" { print cell, edge, near, r, far, ceff, slew, $3 }
' "$work/dcalc.txt" > "$work/sta.txt"
[ "$(wc -l < "$work/sta.txt")" -eq 6 ] || { cat "$work/dcalc.txt" >&2; echo "ceff_sta: OpenSTA printed no six arcs" >&2; exit 1; }

status=0
while read -r cell edge near r far ceff slew delay; do
  case $cell in sm_inv_2) net=an pin=A ;; sm_mux2_1) net=m pin=A0 ;; sm_buf_8) net=y_drv pin=A ;; *) exit 1 ;; esac
  "$smceff" stages --spef "$spef" --liberty "$library" --corner "$corner" --slew "$slew" --out "$work/$net.$edge.csv" > /dev/null
  row=$(awk -F, -v net="$net" -v pin="$pin" -v edge="$edge" '$2 == net && $4 == pin && $5 == "" && $6 == edge { print; exit }' "$work/$net.$edge.csv")
  [ -n "$row" ] || { echo "ceff_sta: the engine wrote no row of $net $pin $edge" >&2; exit 1; }
  awk -F, -v row="$row" -v near="$near" -v r="$r" -v far="$far" -v ceff="$ceff" -v delay="$delay" -v net="$net" -v edge="$edge" 'BEGIN {
    split(row, f, ",")
    c1 = f[10]; rr = f[11]; c2 = f[12]; own = f[9]; total = f[8]; d = f[16] - f[15]
    bad = 0
    if (c1 - near > 0.005 * c1 + 1e-7 || near - c1 > 0.005 * c1 + 1e-7) bad = 1
    if (rr - r > 0.005 * rr + 1e-7 || r - rr > 0.005 * rr + 1e-7) bad = 1
    if (c2 - far > 0.005 * c2 + 1e-7 || far - c2 > 0.005 * c2 + 1e-7) bad = 1
    printf "ceff_sta: %s %s: pi %.6g pF %.6g kOhm %.6g pF, OpenSTA %s %s %s; total %.4g fF, Ceff %.4g fF against OpenSTA %.4g fF; driver delay %.4g ps against %.4g ps%s\n",
      net, edge, c1, rr, c2, near, r, far, total * 1e3, own * 1e3, ceff * 1e3, d * 1e3, delay * 1e3, bad ? ", pi model differs" : ""
    exit bad
  }' || status=1
done < "$work/sta.txt"
exit $status
