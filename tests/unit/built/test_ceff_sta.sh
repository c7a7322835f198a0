#!/usr/bin/env bash
# the pi model of each routed net against OpenSTA's reduction of the same SPEF at every corner, within 0.5%, and the
# engine's Ceff, driver delay and stage delay to each sink printed beside OpenSTA's at the input slew that OpenSTA's
# path gives; OpenSTA loads each sink with its pin capacitance, so the engine runs with the settled pin capacitance
set -euo pipefail
smceff=$1
work=$2
rm -rf "$work"
mkdir -p "$work"
command -v sta > /dev/null || { echo "ceff_sta: sta is not on PATH" >&2; exit 1; }

# driver instance, its input and output, net, and the sinks of the net
arcs="u_inv A Y an u_nand/A,u_aoi/B1
u_mux A0 X m u_drv/A,u_tbuf/A
u_drv A X y_drv Y"

status=0
for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  spef=build/views/sampledmacro__$corner.spef
  library=build/lib/sm_cells__$corner.lib
  for file in "$spef" "$library" macro/sampledmacro.v; do
    [ -s "$file" ] || { echo "ceff_sta: no $file; run make ceff first" >&2; exit 1; }
  done

  # OpenSTA's pi model, Ceff, input slew and delay of each driver arc, and its path through each sink by edge;
  # its C2 is the near capacitance
  {
    echo "read_liberty $library"
    echo "read_verilog macro/sampledmacro.v"
    echo "link_design sampledmacro"
    echo "read_spef $spef"
    echo "set_input_transition 0.2 [all_inputs]"
    while read -r driver input output net sinks; do
      echo "report_dcalc -from $driver/$input -to $driver/$output -digits 6"
      for edge in rise fall; do
        for sink in ${sinks//,/ }; do
          target="-through $sink"
          [ "$sink" = Y ] && target="-to Y"
          echo "puts \"PATH $net $edge $sink\""
          echo "report_checks -unconstrained -through $driver/$input -${edge}_through $driver/$output $target -fields {slew input_pins} -digits 6"
        done
      done
    done <<< "$arcs"
  } > "$work/$corner.tcl"
  sta -no_init -exit "$work/$corner.tcl" > "$work/$corner.txt" 2>&1 || { cat "$work/$corner.txt" >&2; exit 1; }
  if grep -q "^Warning\|^Error" "$work/$corner.txt"; then
    grep "^Warning\|^Error" "$work/$corner.txt" >&2
    exit 1
  fi

  awk '
    $1 == "Cell:" { cell = $2 }
    $2 == "^" || $2 == "v" { edge = ($5 == "^") ? "rise" : "fall" }
    $1 == "Pi" { split($3, a, "="); split($4, b, "="); split($5, c, "="); split($6, d, "=");
                 near = a[2]; r = b[2]; far = c[2]; sub(",", "", far); ceff = d[2]; slew = "" }
    $2 == "input_net_transition" && slew == "" { slew = $4 }
    $1 == "Delay" { print "ARC", cell, edge, near, r, far, ceff, slew, $3 }
    $1 == "PATH" { net = $2; path_edge = $3; sink = $4; gate = ""; next }
    net != "" && NF >= 3 && ($NF == "(sm_inv_2)" || $NF == "(sm_mux2_1)" || $NF == "(sm_buf_8)") && $(NF - 1) ~ /\/(Y|X)$/ { gate = $2 }
    net != "" && NF >= 3 && $(NF - 1) == sink { print "PATH", net, path_edge, sink, gate, $2; net = "" }
  ' "$work/$corner.txt" > "$work/$corner.sta"
  [ "$(grep -c '^ARC' "$work/$corner.sta")" -eq 6 ] || { echo "ceff_sta: $corner: OpenSTA printed no six arcs" >&2; exit 1; }
  [ "$(grep -c '^PATH' "$work/$corner.sta")" -eq 10 ] || { echo "ceff_sta: $corner: OpenSTA printed no ten sink paths" >&2; exit 1; }

  while read -r tag cell edge near r far ceff slew delay; do
    case $cell in sm_inv_2) net=an pin=A ;; sm_mux2_1) net=m pin=A0 ;; sm_buf_8) net=y_drv pin=A ;; *) exit 1 ;; esac
    csv=$work/$corner.$net.$edge.csv
    "$smceff" stages --spef "$spef" --liberty "$library" --corner "$corner" --slew "$slew" --sink-load settled --out "$csv" > /dev/null
    header=$(head -n 1 "$csv")
    rows=$(awk -F, -v net="$net" -v pin="$pin" -v edge="$edge" '
      NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; next }
      $c["net"] == net && $c["related_pin"] == pin && $c["when"] == "" && $c["edge"] == edge' "$csv")
    [ -n "$rows" ] || { echo "ceff_sta: the engine wrote no row of $net $pin $edge" >&2; exit 1; }
    paths=$(awk -v net="$net" -v edge="$edge" '$1 == "PATH" && $2 == net && $3 == edge { print $4, $5, $6 }' "$work/$corner.sta")
    awk -v header="$header" -v rows="$rows" -v paths="$paths" -v near="$near" -v r="$r" -v far="$far" -v ceff="$ceff" \
        -v delay="$delay" -v net="$net" -v edge="$edge" -v corner="$corner" 'BEGIN {
      columns = split(header, name, ",")
      for (i = 1; i <= columns; i++) c[name[i]] = i
      for (i = split("total_pf ceff_pf c1_pf r_kohm c2_pf sink driver_delay_ns wire_ns elmore_ns delay_ns sink_load", want, " "); i > 0; i--)
        if (!(want[i] in c)) { printf "ceff_sta: the engine wrote no column %s\n", want[i]; exit 1 }
      count = split(rows, line, "\n")
      split(line[1], f, ",")
      c1 = f[c["c1_pf"]]; rr = f[c["r_kohm"]]; c2 = f[c["c2_pf"]]; own = f[c["ceff_pf"]]; total = f[c["total_pf"]]; d = f[c["driver_delay_ns"]]
      bad = 0
      if (c1 - near > 0.005 * c1 + 1e-7 || near - c1 > 0.005 * c1 + 1e-7) bad = 1
      if (rr - r > 0.005 * rr + 1e-7 || r - rr > 0.005 * rr + 1e-7) bad = 1
      if (c2 - far > 0.005 * c2 + 1e-7 || far - c2 > 0.005 * c2 + 1e-7) bad = 1
      printf "ceff_sta: %s %s %s: pi %.6g pF %.6g kOhm %.6g pF, OpenSTA %s %s %s; total %.4g fF, Ceff %.4g fF against OpenSTA %.4g fF; driver delay %.4g ps against %.4g ps%s\n",
        corner, net, edge, c1, rr, c2, near, r, far, total * 1e3, own * 1e3, ceff * 1e3, d * 1e3, delay * 1e3, bad ? ", pi model differs" : ""
      found = split(paths, p, "\n")
      for (k = 1; k <= count; k++) {
        split(line[k], g, ",")
        sink = g[c["sink"]]
        if (g[c["sink_load"]] != "settled") { printf "ceff_sta: %s %s %s: sink %s is loaded with %s, not its pin capacitance\n", corner, net, edge, sink, g[c["sink_load"]]; bad = 1; continue }
        pin = sink
        gsub(":", "/", pin)
        sta_stage = ""
        for (j = 1; j <= found; j++) { split(p[j], q, " "); if (q[1] == pin && q[2] != "") sta_stage = (q[2] + q[3]) * 1e3 }
        if (sta_stage == "") { printf "ceff_sta: %s %s %s: no OpenSTA path through %s\n", corner, net, edge, sink; bad = 1; continue }
        printf "ceff_sta: %s %s %s: sink %s: stage delay %.4g ps (wire %.4g ps, Elmore %.4g ps) against OpenSTA %.4g ps\n",
          corner, net, edge, sink, g[c["delay_ns"]] * 1e3, g[c["wire_ns"]] * 1e3, g[c["elmore_ns"]] * 1e3, sta_stage
      }
      exit bad
    }' || status=1
  done < <(grep '^ARC' "$work/$corner.sta")
done
exit $status
