#!/bin/sh
set -eu

# arguments: smviews and the folder of the libraries, by default the worktree's build and lib
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
absolute() {
  case $1 in
    /*) echo "$1" ;;
    *) echo "$PWD/$1" ;;
  esac
}
smviews=$(absolute "${1:-$here/../../../../build/cmake/bin/smviews}")
lib_dir=$(absolute "${2:-$here/../../../../lib}")
cd "$here/../../../.."
root=$PWD
combined=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
template=$here/deck.sp
corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95"
jobs=4
middle_slew=0.224
lead_ns=0.05

# each run lasts a nanosecond past the ramp, and every node of net an must then be within 1% of its rail
tail_ns=1.0

# the point whose step is halved: the largest step of all runs
check_corner=ss_100C_1v60
check_state=aoi_switches
check_bound_ps=0.2

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

number() {
  echo "$1" | grep -Eq '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
}

# inputs
[ -x "$smviews" ] || fail "no smviews at $smviews"
for file in macro/routes.toml macro/sampledmacro.v cells/library.toml cells/sm_inv_2.spice cells/sm_nand2_1.spice \
  cells/sm_a21oi_1.spice "$combined" "$spinit" "$template"; do
  [ -f "$file" ] || fail "missing input $file"
done
command -v ngspice > /dev/null || fail "ngspice is not on the path"

# value of a key of the [deck] table of the library description
deck_bound() {
  value=$(awk -v key="$1" '
    { gsub(/"/, "") }
    /^\[/ { section = $1 }
    section == "[deck]" && $1 == key && $2 == "=" { print $3; exit }
  ' cells/library.toml)
  number "$value" || fail "cells/library.toml: [deck] has no number $1"
  echo "$value"
}
edge_kohm=$(deck_bound edge_kohm)
edge_gain=$(deck_bound edge_gain)

# instance, cell, pin and net of every connection in the macro
awk '
  /^[ \t]*sm_[a-z0-9_]+[ \t]+u_[a-z0-9_]+[ \t]*\(/ {
    cell = $1
    instance = $2
    sub(/\(.*/, "", instance)
    text = $0
    while (match(text, /\.[A-Za-z0-9_]+\([A-Za-z0-9_]+\)/)) {
      pair = substr(text, RSTART + 1, RLENGTH - 2)
      split(pair, part, "(")
      print instance, cell, part[1], part[2]
      text = substr(text, RSTART + RLENGTH)
    }
  }
' macro/sampledmacro.v > "$work/connections"
expect_connection() {
  grep -qx "$1" "$work/connections" || fail "macro/sampledmacro.v does not hold $1"
}
expect_connection "u_inv sm_inv_2 A A"
expect_connection "u_inv sm_inv_2 Y an"
expect_connection "u_nand sm_nand2_1 A an"
expect_connection "u_nand sm_nand2_1 Y nd"
expect_connection "u_aoi sm_a21oi_1 B1 an"
expect_connection "u_aoi sm_a21oi_1 Y ao"

# a scalar attribute of the library header
header_value() {
  value=$(awk -v key="$1" '
    /^[ \t]*cell[ \t]*\(/ { exit }
    { line = $0; gsub(/[ \t;"]/, "", line); split(line, part, ":") }
    part[1] == key { print part[2]; exit }
  ' "$2")
  number "$value" || fail "$2: no number $1 in the header"
  echo "$value"
}

# first and last input slew of sm_inv_2's cell_rise table
inverter_slews() {
  awk '
    /^[ \t]*cell[ \t]*\(/ { inside = ($0 ~ /"sm_inv_2"/) }
    inside && /cell_rise[ \t]*\(/ { table = 1 }
    inside && table && /index_1[ \t]*\(/ {
      line = $0
      sub(/^[^"]*"/, "", line)
      sub(/".*/, "", line)
      count = split(line, value, /[ \t]*,[ \t]*/)
      print value[1], value[count]
      exit
    }
  ' "$1"
}

# mean of rise_capacitance and fall_capacitance of a pin, in pF
pin_capacitance() {
  value=$(awk -v cell="$2" -v pin="$3" '
    /^[ \t]*cell[ \t]*\(/ { inside = ($0 ~ "\"" cell "\"") ; here = 0 }
    inside && /^[ \t]*pin[ \t]*\(/ { here = ($0 ~ "\"" pin "\"") }
    inside && here && /^[ \t]*rise_capacitance[ \t]*:/ { rise = $3; sub(/;/, "", rise) }
    inside && here && /^[ \t]*fall_capacitance[ \t]*:/ { fall = $3; sub(/;/, "", fall) }
    END { if (rise != "" && fall != "") printf "%.9g\n", (rise + fall) / 2 }
  ' "$1")
  number "$value" || fail "$1: no rise_capacitance and fall_capacitance of $2 pin $3"
  echo "$value"
}

# the settled pin capacitance of every pin on a net but its driver's
fanout_load() {
  awk -v net="$2" -v driver="$3" '$4 == net && $1 != driver { print $2, $3, $1 ":" $3 }' "$work/connections" > "$work/fanout"
  [ -s "$work/fanout" ] || fail "net $2 has no fanout in macro/sampledmacro.v"
  total=0
  while read -r cell pin name; do
    capacitance=$(pin_capacitance "$1" "$cell" "$pin")
    total=$(awk -v a="$total" -v b="$capacitance" 'BEGIN { printf "%.9g", a + b }')
  done < "$work/fanout"
  echo "$total $(awk '{ print $3 }' "$work/fanout" | paste -sd+ -)"
}

# a SPEF node as a SPICE node
spice_node() {
  echo "n_$1" | tr -c 'A-Za-z0-9_\n' '_'
}

# R and C elements of the D_NET an section in ohms and farads, or a failure for anything unexpected
spef_route() {
  awk '
    function fail(text) { print "error " text; bad = 1; exit }
    function scale(value, unit, kind) {
      unit = toupper(unit)
      if (kind == "C" && unit == "FF") return value * 1e-15
      if (kind == "C" && unit == "PF") return value * 1e-12
      if (kind == "R" && unit == "OHM") return value
      if (kind == "R" && unit == "KOHM") return value * 1e3
      fail("unit " unit " of " kind)
    }
    function node(name) {
      if (name != "u_inv:Y" && name != "u_nand:A" && name != "u_aoi:B1" && name !~ /^an:[0-9]+$/) fail("node " name)
      gsub(/[^A-Za-z0-9_]/, "_", name)
      return "n_" name
    }
    $1 == "*C_UNIT" { c_unit = scale($2, $3, "C") }
    $1 == "*R_UNIT" { r_unit = scale($2, $3, "R") }
    $1 == "*NAME_MAP" { fail("a name map") }
    $1 == "*D_NET" { inside = ($2 == "an"); if (inside) { found++; total = $3 } section = ""; next }
    !inside { next }
    $1 == "*END" { inside = 0; next }
    $1 ~ /^\*(CONN|CAP|RES)$/ { section = $1; next }
    $1 ~ /^\*/ && section != "*CONN" { fail("section " $1) }
    section == "*CONN" && NF > 0 { pins = pins " " $2 "/" $3 }
    section == "*CAP" && NF == 3 { c = $3 * c_unit; sum += $3; print "c" $1, node($2), 0, c; count_c++ }
    section == "*CAP" && NF != 3 && NF > 0 { fail("coupling or garbled capacitance: " $0) }
    section == "*RES" && NF == 4 { print "r" $1, node($2), node($3), $4 * r_unit; count_r++ }
    section == "*RES" && NF != 4 && NF > 0 { fail("garbled resistance: " $0) }
    END {
      if (bad) exit 1
      if (!c_unit || !r_unit) { print "error no *C_UNIT or *R_UNIT"; exit 1 }
      if (found != 1) { print "error " found + 0 " sections of net an"; exit 1 }
      if (pins != " u_inv:Y/O u_nand:A/I u_aoi:B1/I") { print "error connections" pins; exit 1 }
      if (!count_c || !count_r) { print "error no capacitance or resistance"; exit 1 }
      if (sum - total > 1e-6 * total || total - sum > 1e-6 * total) { print "error capacitance " sum " against the total " total; exit 1 }
      printf "total %.9g\n", total * c_unit
    }
  ' "$1"
}

# the model section of the kit library as .param and .include lines, which load faster than .lib
model_lines() {
  awk -v section="$1" -v folder="$(dirname "$combined")" '
    !inside && tolower($1) == ".lib" && NF == 2 && tolower($2) == section { inside = found = 1; next }
    !inside { next }
    tolower($1) == ".endl" { ended = 1; exit }
    NF == 0 || $1 ~ /^\*/ { next }
    tolower($1) == ".param" { print; next }
    tolower($1) == ".include" || tolower($1) == ".inc" {
      file = $2
      gsub(/"/, "", file)
      if (file !~ /^\//) file = folder "/" file
      if (system("test -f \"" file "\"") != 0) { print "missing " file > "/dev/stderr"; bad = 1; exit }
      print ".include " file
      next
    }
    { print "unexpected line " $0 > "/dev/stderr"; bad = 1; exit }
    END { if (bad || !found || !ended) exit 1 }
  ' "$combined"
}

# an instance line in the port order of its cell's netlist, from PORT=NODE words
instance_line() {
  instance=$1 subckt=$2
  shift 2
  awk -v name="$instance" -v cell="$subckt" -v map="$*" '
    BEGIN {
      count = split(map, pair, " ")
      for (i = 1; i <= count; i++) { split(pair[i], part, "="); node[part[1]] = part[2] }
      node["VPWR"] = node["VPB"] = "vpwr"
      node["VGND"] = node["VNB"] = "vgnd"
    }
    tolower($1) == ".subckt" && $2 == cell {
      line = "x" name
      for (i = 3; i <= NF; i++) {
        if (!($i in node)) { print "port " $i " of " cell " is not tied" > "/dev/stderr"; exit 1 }
        line = line " " node[$i]
      }
      print line " " cell
      found = 1
      exit
    }
    END { if (!found) exit 1 }
  ' "cells/$subckt.spice" || fail "no instance of $subckt"
}

# fill a template from the files of a folder, one a field
fill() {
  awk -v fields="$2" '
    {
      line = $0
      out = ""
      while (match(line, /\{[a-z0-9_]+\}/)) {
        key = substr(line, RSTART + 1, RLENGTH - 2)
        file = fields "/" key
        value = ""
        first = 1
        while ((status = getline text < file) > 0) { value = value (first ? "" : "\n") text; first = 0 }
        if (status < 0 || first) { print "no field " key > "/dev/stderr"; exit 1 }
        close(file)
        out = out substr(line, 1, RSTART - 1) value
        line = substr(line, RSTART + RLENGTH)
      }
      print out line
    }
  ' "$1"
}

calc() {
  awk "BEGIN { printf \"%.9g\", ($1) }"
}

# measures of a node: its 50% crossing, the slew thresholds for the edge, its first and last level
node_measures() {
  echo "meas tran t_$1 when v($2)=$6 $3=1"
  echo "meas tran lo_$1 when v($2)=$4 $3=1"
  echo "meas tran hi_$1 when v($2)=$5 $3=1"
}
level_measures() {
  echo "let s_$1 = v($2)[0]"
  echo "let e_$1 = v($2)[length(v($2)) - 1]"
}

# decks
driver_node=$(spice_node u_inv:Y)
nand_node=$(spice_node u_nand:A)
aoi_node=$(spice_node u_aoi:B1)
: > "$work/runs"
for corner in $corners; do
  library=$lib_dir/sm_cells__$corner.lib
  [ -f "$library" ] || fail "missing input $library"
  section=${corner%%_*}
  vdd=$(header_value nom_voltage "$library")
  temp=$(header_value nom_temperature "$library")
  derate=$(header_value slew_derate_from_library "$library")
  for edge in rise fall; do
    eval "lower_$edge=\$(header_value slew_lower_threshold_pct_$edge \"\$library\")"
    eval "upper_$edge=\$(header_value slew_upper_threshold_pct_$edge \"\$library\")"
  done
  index=$(inverter_slews "$library")
  set -- $index
  [ $# = 2 ] && number "$1" && number "$2" || fail "$library: no index_1 of sm_inv_2's cell_rise"
  slews=$(printf '%s\n' "$1" "$middle_slew" "$2" | sort -gu | paste -sd' ' -)
  last_slew=$2

  fanout=$(fanout_load "$library" nd u_nand)
  nd_load=${fanout% *} nd_pins=${fanout#* }
  fanout=$(fanout_load "$library" ao u_aoi)
  ao_load=${fanout% *} ao_pins=${fanout#* }
  nand_pin=$(pin_capacitance "$library" sm_nand2_1 A)
  aoi_pin=$(pin_capacitance "$library" sm_a21oi_1 B1)
  sink_load=$(calc "$nand_pin + $aoi_pin")

  spef=$work/sampledmacro__$corner.spef
  "$smviews" spef --routes macro/routes.toml --verilog macro/sampledmacro.v --corner "$corner" --out "$spef" \
    > "$work/smviews_$corner.log" 2>&1 || { cat "$work/smviews_$corner.log" >&2; fail "smviews failed at $corner"; }
  spef_route "$spef" > "$work/route_$corner" || fail "$spef: $(grep '^error' "$work/route_$corner")"
  wire=$(awk '$1 == "total" { print $2 }' "$work/route_$corner")
  echo "$corner: net an $(calc "$wire * 1e15") fF of wire and $(calc "$sink_load * 1e3") fF of sink pins;" \
    "nd loaded with $(calc "$nd_load * 1e3") fF ($nd_pins), ao with $(calc "$ao_load * 1e3") fF ($ao_pins)"

  models=$work/models_$section
  [ -f "$models" ] || model_lines "$section" > "$models" || fail "$combined: no usable section $section"

  for state in aoi_switches nand_switches; do
    case $state in
      aoi_switches) nand_b=0 aoi_a1=$vdd aoi_a2=0 ;;
      nand_switches) nand_b=$vdd aoi_a1=$vdd aoi_a2=$vdd ;;
    esac
    for edge in rise fall; do
      if [ "$edge" = rise ]; then input_edge=fall v_start=$vdd v_end=0; else input_edge=rise v_start=0 v_end=$vdd; fi
      eval "input_lower=\$lower_$input_edge input_upper=\$upper_$input_edge"
      eval "lower=\$lower_$edge upper=\$upper_$edge"
      for slew in $slews; do
        ramp=$(calc "$slew * $derate / (($input_upper - $input_lower) / 100)")

        # a fiftieth of the faster of the ramp and the fastest edge of net an that the [deck] bounds allow,
        # 5 ps plus edge_kohm times the net's capacitance or the ramp over edge_gain
        expected=$(calc "0.005 + $edge_kohm * ($wire * 1e12 + $sink_load)")
        expected=$(calc "$expected > $ramp / $edge_gain ? $expected : $ramp / $edge_gain")
        step=$(calc "($ramp < $expected ? $ramp : $expected) / 50")
        divisors=1
        if [ "$corner" = "$check_corner" ] && [ "$state" = "$check_state" ] && [ "$slew" = "$last_slew" ]; then divisors="1 2"; fi
        for divisor in $divisors; do
          name=${corner}_${state}_${edge}_${slew}_$divisor
          folder=$work/run/$name
          fields=$folder/fields
          mkdir -p "$fields"
          echo "$corner $state $edge $slew $(calc "$step / $divisor") $divisor" > "$folder/point"
          echo "$corner $state $slew ns, net an ${edge}s" > "$fields/title"
          cp "$models" "$fields/models"
          echo "$root/cells/sm_inv_2.spice" > "$fields/inv_netlist"
          echo "$root/cells/sm_nand2_1.spice" > "$fields/nand_netlist"
          echo "$root/cells/sm_a21oi_1.spice" > "$fields/aoi_netlist"
          echo "$temp" > "$fields/temp"
          echo "$vdd" > "$fields/vdd"
          echo "$v_start" > "$fields/v_start"
          echo "$v_end" > "$fields/v_end"
          echo "${lead_ns}n" > "$fields/t_start"
          echo "$(calc "$lead_ns + $ramp")n" > "$fields/t_end"
          echo "$nand_b" > "$fields/nand_b"
          echo "$aoi_a1" > "$fields/aoi_a1"
          echo "$aoi_a2" > "$fields/aoi_a2"
          {
            instance_line u_inv sm_inv_2 A=a Y="$driver_node"
            instance_line u_nand sm_nand2_1 A="$nand_node" B=nand_b Y=nd
            instance_line u_aoi sm_a21oi_1 A1=aoi_a1 A2=aoi_a2 B1="$aoi_node" Y=ao
          } > "$fields/instances"
          grep -v '^total' "$work/route_$corner" > "$fields/route"
          echo "${nd_load}p" > "$fields/nd_load"
          echo "${ao_load}p" > "$fields/ao_load"
          echo "$(calc "$step / $divisor")n" > "$fields/step"
          echo "$(calc "$lead_ns + $ramp + $tail_ns")n" > "$fields/stop"
          half=$(calc "$vdd / 2")
          {
            node_measures a a "$input_edge" "$(calc "$vdd * $input_lower / 100")" "$(calc "$vdd * $input_upper / 100")" "$half"
            node_measures driver "$driver_node" "$edge" "$(calc "$vdd * $lower / 100")" "$(calc "$vdd * $upper / 100")" "$half"
            node_measures nand "$nand_node" "$edge" "$(calc "$vdd * $lower / 100")" "$(calc "$vdd * $upper / 100")" "$half"
            node_measures aoi "$aoi_node" "$edge" "$(calc "$vdd * $lower / 100")" "$(calc "$vdd * $upper / 100")" "$half"
            level_measures a a
            level_measures driver "$driver_node"
            level_measures nand "$nand_node"
            level_measures aoi "$aoi_node"
            level_measures nd nd
            level_measures ao ao
            for key in driver nand aoi; do echo "let d_$key = t_$key - t_a"; done
            for key in a driver nand aoi; do echo "let w_$key = hi_$key - lo_$key"; done
          } > "$fields/measures"
          results=""
          for key in a driver nand aoi; do results="$results t_$key=\$&t_$key lo_$key=\$&lo_$key hi_$key=\$&hi_$key"; done
          for key in a driver nand aoi nd ao; do results="$results s_$key=\$&s_$key e_$key=\$&e_$key"; done
          for key in driver nand aoi; do results="$results d_$key=\$&d_$key"; done
          for key in a driver nand aoi; do results="$results w_$key=\$&w_$key"; done
          echo "${results# }" > "$fields/results"
          fill "$template" "$fields" > "$folder/deck.sp" || fail "cannot fill $template for $name"
          cp "$spinit" "$folder/.spiceinit"
          echo "$folder" >> "$work/runs"
          echo "$vdd $derate" > "$folder/scale"
        done
      done
    done
  done
done

# runs, four at a time; a user's ngspice init must not take part
xargs -P "$jobs" -n 1 sh -c 'cd "$1" && HOME="$PWD" /usr/bin/time -f "%U %S" -o cpu ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null || echo "$1" >> ../../failed' run \
  < "$work/runs" || fail "the runs could not be started"
if [ -s "$work/failed" ]; then
  failed=$(head -1 "$work/failed")
  tail -20 "$failed/ngspice.log" >&2
  fail "ngspice failed in $(basename "$failed")"
fi

# results of every run, with the levels checked against the state
: > "$work/results"
while read -r folder; do
  log=$folder/ngspice.log
  if grep -Eiq '^(error|.*fatal)|failed|no such' "$log"; then
    grep -Ei '^(error|.*fatal)|failed|no such' "$log" | head -5 >&2
    fail "ngspice reports an error in $(basename "$folder")"
  fi
  [ "$(grep -c '^SM ' "$log")" = 1 ] || fail "no measurement line in $log"
  read -r corner state edge slew step divisor < "$folder/point"
  read -r vdd derate < "$folder/scale"
  grep '^SM ' "$log" | awk -v corner="$corner" -v state="$state" -v edge="$edge" -v slew="$slew" \
    -v divisor="$divisor" -v vdd="$vdd" -v derate="$derate" -v folder="$folder" '
    function fail(text) { print "run.sh: " folder ": " text > "/dev/stderr"; bad = 1; exit 1 }
    function near(key, level) { return value[key] > (level - 0.1) * vdd && value[key] < (level + 0.1) * vdd }
    function slew_of(key, e) { return (e == "rise" ? value["w_" key] : -value["w_" key]) / derate }
    {
      for (i = 2; i <= NF; i++) {
        split($i, part, "=")
        if (part[2] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("unprinted measurement " $i)
        value[part[1]] = part[2]
      }
      count = split("s_a e_a s_driver e_driver s_nand e_nand s_aoi e_aoi s_nd e_nd s_ao e_ao d_driver d_nand d_aoi " \
        "w_a w_driver w_nand w_aoi", level, " ")
      for (k = 1; k <= count; k++) if (!(level[k] in value)) fail("no " level[k])
      split("a driver nand aoi", node, " ")
      split("t_ lo_ hi_", prefix, " ")
      for (k = 1; k <= 4; k++)
        for (j = 1; j <= 3; j++)
          if (!((prefix[j] node[k]) in value) || value[prefix[j] node[k]] <= 0) fail("no " prefix[j] node[k])

      # levels: net an from its first to its last rail, and nd and ao as the state has them
      first = (edge == "rise") ? 0 : 1
      if (!near("s_a", 1 - first) || !near("e_a", first)) fail("input A does not swing")
      for (k = 2; k <= 4; k++)
        if (!near("s_" node[k], first) || !near("e_" node[k], 1 - first)) fail(node[k] " does not swing rail to rail")
      for (k = 2; k <= 4; k++) {
        end = value["e_" node[k]] - (1 - first) * vdd
        if (end > 0.01 * vdd || end < -0.01 * vdd) fail(node[k] " ends " value["e_" node[k]] " V, not within 1% of its rail")
      }
      if (state == "aoi_switches" && !(near("s_nd", 1) && near("e_nd", 1) && near("s_ao", 1 - first) && near("e_ao", first)))
        fail("nd does not hold high or ao does not follow net an")
      if (state == "nand_switches" && !(near("s_nd", 1 - first) && near("e_nd", first) && near("s_ao", 0) && near("e_ao", 0)))
        fail("nd does not follow net an or ao does not hold low")

      input_slew = slew_of("a", edge == "rise" ? "fall" : "rise") * 1e9
      if (input_slew - slew > 1e-4 * slew || slew - input_slew > 1e-4 * slew) fail("input slew " input_slew " ns, not " slew)

      driver_delay = value["d_driver"]
      driver_slew = slew_of("driver", edge)
      split("nand aoi", sink, " ")
      split("u_nand:A u_aoi:B1", pin, " ")
      for (k = 1; k <= 2; k++) {
        sink_slew = slew_of(sink[k], edge)
        if (driver_slew <= 0 || sink_slew <= 0) fail("a slew that is not positive")
        printf "%s %s %s %s %s %s %.9g %.9g %.9g %.9g\n", corner, state, edge, slew, divisor, pin[k],
          value["d_" sink[k]] * 1e9, sink_slew * 1e9, driver_delay * 1e9, driver_slew * 1e9
      }
    }
    END { if (bad) exit 1 }
  ' >> "$work/results" || fail "unusable results in $folder"
done < "$work/runs"

# direct.csv from the runs at the full step
{
  echo "corner,state,edge,input_slew_ns,sink,delay_ns,sink_slew_ns,driver_delay_ns,driver_slew_ns"
  awk '$5 == 1 { printf "%s,%s,%s,%s,%s,%.6f,%.6f,%.6f,%.6f\n", $1, $2, $3, $4, $6, $7, $8, $9, $10 }' "$work/results"
} > "$work/direct.csv"
[ "$(wc -l < "$work/direct.csv")" = $((1 + $(awk '$5 == 1' "$work/results" | wc -l))) ] || fail "rows lost"

echo
echo "corner        state          edge  slew ns  sink      delay ps  sink slew ps  driver delay ps  driver slew ps"
awk '$5 == 1 { printf "%-13s %-14s %-4s %8s  %-8s %9.2f %13.2f %16.2f %14.2f\n", $1, $2, $3, $4, $6, $7 * 1e3, $8 * 1e3, $9 * 1e3, $10 * 1e3 }' \
  "$work/results"

# the halved step moves no delay by more than the bound
echo
echo "step check at $check_corner, $check_state: delays at the full and the halved step, in ps"
moved=
awk -v bound="$check_bound_ps" '
  { key = $1 " " $2 " " $3 " " $4 " " $6 }
  $5 == 1 { full[key] = $7; driver_full[key] = $9 }
  $5 == 2 { half[key] = $7; driver_half[key] = $9 }
  END {
    for (key in half) {
      if (!(key in full)) { print "run.sh: no full-step run of " key > "/dev/stderr"; exit 1 }
      split(key, part, " ")
      sink = (full[key] - half[key]) * 1e3
      driver = (driver_full[key] - driver_half[key]) * 1e3
      printf "%s %s %s ns %-8s sink %.3f / %.3f (%+.4f), driver %.3f / %.3f (%+.4f)\n", part[1], part[3], part[4], part[5],
        full[key] * 1e3, half[key] * 1e3, sink, driver_full[key] * 1e3, driver_half[key] * 1e3, driver
      if (sink > bound || -sink > bound || driver > bound || -driver > bound) moved = 1
      count++
    }
    if (!count) { print "run.sh: no step check ran" > "/dev/stderr"; exit 1 }
    if (moved) { print "run.sh: the halved step moves a delay by more than " bound " ps" > "/dev/stderr"; exit 1 }
  }
' "$work/results" > "$work/step_check" || moved=1
sort "$work/step_check"
[ -z "${moved:-}" ] || fail "step check failed"

# ngspice CPU time
echo
while read -r folder; do
  read -r user system < "$folder/cpu" && number "$user" && number "$system" || fail "no CPU time of $(basename "$folder")"
  read -r corner state edge slew step divisor < "$folder/point"
  echo "$divisor $user $system"
done < "$work/runs" > "$work/cpu"
awk '
  { total += $2 + $3; if ($1 == 1) full += $2 + $3; else halved += $2 + $3; count++ }
  END { printf "ngspice CPU time: %.1f s over %d runs (%.1f s at the full step, %.1f s for the step check)\n", total, count, full, halved }
' "$work/cpu"

cp "$work/direct.csv" "$here/direct.csv"
echo "wrote $here/direct.csv"
