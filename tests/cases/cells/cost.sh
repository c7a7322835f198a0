#!/bin/sh
set -eu

# ngspice CPU of each edge of sm_buf_8 and its twin at ss at 5 pF, on the slews of the twin's
# grid, with the settling and edge runs of the arc decks (gear, reltol 1e-4, one thread, the
# settling stop of the cell's bounds, the edge run capped at a twentieth of the faster of ramp
# and output transition)

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
cd "$(dirname "$0")/../../.."
root=$PWD
combined=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
kit_netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1

vdd=1.6
temp=100
load=5.0
slews="0.01 0.0281727 0.0793701 0.2236068 0.6299605 1.774768 5.0"
lead=1e-12

fail() {
  echo "cost.sh: $*" >&2
  exit 1
}

bound() {
  awk -v cell="$1" -v key="$2" '
    { gsub(/"/, "") }
    /^\[deck\]/ { section = "deck" }
    /^\[\[cell\]\]/ { section = "cell"; name = ""; twin = "" }
    $1 == "name" { name = $3 }
    $1 == "twin" { twin = $3 }
    $1 == key && section == "deck" { fallback = $3 }
    $1 == key && section == "cell" && (name == cell || twin == cell) { found = $3; exit }
    END { if (found != "") print found; else print fallback }
  ' "$root/cells/library.toml"
}

settle_ns=$(bound sm_buf_8 settle_ns)
settle_kohm=$(bound sm_buf_8 settle_kohm)
[ -n "$settle_ns" ] && [ -n "$settle_kohm" ] || fail "no settle bounds for sm_buf_8 in cells/library.toml"

echo "ngspice CPU of one edge at ss, $load pF, bounds $settle_ns ns and $settle_kohm kohm: cell, slew in ns,"
echo "output edge, time points of the settling and the edge run, CPU in s of both runs"
for name in sm_buf_8 sky130_fd_sc_hd__buf_8; do
  case $name in
    sky130_fd_sc_hd__*) netlist=$kit_netlist ;;
    *) netlist=$root/cells/$name.spice ;;
  esac
  folder=$work/$name
  mkdir -p "$folder"
  cp "$spinit" "$folder/.spiceinit"
  {
    echo "* $name edges at ss at $load pF"
    echo ".lib $combined ss"
    echo ".include $netlist"
    echo ".temp $temp"
    echo ".option method=gear reltol=1e-4 num_threads=1"
    echo "vpwr vpwr 0 $vdd"
    echo "vgnd vgnd 0 0"
    echo "vin a 0 pwl(0 0 1 0)"
    echo "xdut a x vgnd vgnd vpwr vpwr $name" | awk -v order="$(awk -v cell="$name" 'tolower($1) == ".subckt" && $2 == cell { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$netlist")" '{
      n = split(order, port, " ")
      line = "xdut"
      for (i = 1; i <= n; i++) {
        if (port[i] == "A") node = "a"
        else if (port[i] == "X") node = "x"
        else if (port[i] == "VPWR" || port[i] == "VPB") node = "vpwr"
        else node = "vgnd"
        line = line " " node
      }
      print line " " $NF
    }'
    echo "cload x 0 ${load}p"
    echo ".control"
    echo "set noaskquit"
    for slew in $slews; do
      for edge in rise fall; do
        if [ "$edge" = rise ]; then from=0 to=$vdd first=0.32 second=1.28; else from=$vdd to=0 first=1.28 second=0.32; fi
        awk -v slew="$slew" -v lead="$lead" -v ns="$settle_ns" -v kohm="$settle_kohm" -v load="$load" \
            -v from="$from" -v to="$to" -v first="$first" -v second="$second" -v edge="$edge" '
          BEGIN {
            ramp = slew / 0.6 * 1e-9
            stop = lead + ramp + ns * 1e-9 + 6 * kohm * load * 1e-9
            end = stop * 1.01
            printf "echo \"SM edge %s %s\"\n", slew, edge
            printf "alter @vin[pwl] = [ 0 %s %g %s %g %s %g %s ]\n", from, lead, from, lead + ramp, to, end, to
            printf "tran %g %g\n", stop / 50, end
            printf "meas tran last when v(x)=%s %s=1\n", second, edge
            printf "meas tran transition trig v(x) val=%s %s=1 targ v(x) val=%s %s=1\n", first, edge, second, edge
            printf "meas tran settled find v(x) at=%g\n", stop
            print "let settle_points = length(time)"
            printf "let cap = transition\nif %g < cap\n  let cap = %g\nend\nlet cap = cap / 20\n", ramp, ramp
            printf "let edge_stop = last + 0.1 * transition\nif edge_stop < %g\n  let edge_stop = %g\nend\n", lead + ramp, lead + ramp
            print "let edge_stop = edge_stop + 4 * cap"
            print "set cap = \"$&cap\""
            print "set edge_stop = \"$&edge_stop\""
            print "set settle_points = \"$&settle_points\""
            print "set settled = \"$&settled\""
            print "destroy all"
            print "tran $cap $edge_stop 0 $cap"
            print "let edge_points = length(time)"
            print "echo \"SM points $settle_points $&edge_points settled $settled\""
            print "destroy all"
            print "rusage trantime"
          }'
      done
    done
    echo ".endc"
    echo ".end"
  } > "$folder/deck.sp"
  (cd "$folder" && HOME=$PWD ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null) || fail "ngspice failed for $name"
  awk -v name="$name" -v vdd="$vdd" -v count="$(echo "$slews" | wc -w)" '
    /^SM edge/ { slew = $3; edge = $4; points = ""; next }
    /^SM points/ { points = $3; steps = $4; level = $6; next }
    /^Transient analysis time/ {
      if (points == "" || level !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print name " " slew " " edge ": no result"; bad++; next }
      if ((edge == "rise" && level < 0.99 * vdd) || (edge == "fall" && level > 0.01 * vdd)) {
        print name " " slew " " edge ": not settled at the stop"; bad++
      }
      cpu = $NF - total
      total = $NF
      printf "%-24s %9s %-4s %6d %6d %7.3f\n", name, slew, edge, points, steps, cpu
      sum += cpu
      runs++
      points = ""
    }
    END {
      if (runs != 2 * count || bad) { print name ": " runs " of " 2 * count " edges measured"; exit 1 }
      printf "%-24s %d edges, %.3f s, %.3f s an edge\n", name, runs, sum, sum / runs
    }' "$folder/ngspice.log" || fail "edges of $name missing or unsettled"
done
