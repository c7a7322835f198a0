#!/bin/sh
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
cd "$(dirname "$0")/../../.."
root=$PWD
combined=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
kit_netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1

# cell, output, inputs, function and enable as awk expressions of the inputs (enable 1 for a
# cell that always drives), largest load of the twin's grid at ss in pF
cat > "$work/cells" <<'LIST'
sm_a21oi_1 Y A1,A2,B1 !((A1&&A2)||B1) 1 0.1556496
sky130_fd_sc_hd__a21oi_1 Y A1,A2,B1 !((A1&&A2)||B1) 1 0.1556496
sm_mux2_1 X A0,A1,S S?A1:A0 1 0.3685097
sky130_fd_sc_hd__mux2_1 X A0,A1,S S?A1:A0 1 0.3685097
sm_buf_8 X A A 1 5.0
sky130_fd_sc_hd__buf_8 X A A 1 5.0
sm_tbuf_4 Z A,EN A EN 0.4699807
sky130_fd_sc_hd__ebufn_4 Z A,TE_B A !TE_B 0.4699807
LIST

# section, temperature, supply
cat > "$work/corners" <<'LIST'
tt 25 1.8
ss 100 1.6
ff -40 1.95
LIST

# settling inputs at ss, in ns of 20 to 80% slew
slews="0.01 0.2236 5.0"

# pull on a three-state output at dc, in ohms
pull=100e3

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

netlist_of() {
  case $1 in
    sky130_fd_sc_hd__*) echo "$kit_netlist" ;;
    *) echo "$root/cells/$1.spice" ;;
  esac
}

# settle bound of a cell or of the cell it is twin to, or the [deck] default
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

# instance line, inputs and output suffixed with the instance number
instance() {
  awk -v cell="$1" -v k="$2" -v output="$3" '
    tolower($1) == ".subckt" && $2 == cell {
      line = "x" k
      for (i = 3; i <= NF; i++) {
        port = $i
        if (port == "VPWR" || port == "VPB") node = "vpwr"
        else if (port == "VGND" || port == "VNB") node = "vgnd"
        else if (port == output) node = "out_" k
        else node = tolower(port) "_" k
        line = line " " node
      }
      print line " " cell
      exit
    }
  ' "$(netlist_of "$1")"
}

# level of the output for a vector such as A1=1,A2=0,B1=1
logic() {
  awk "BEGIN { $(echo "$1" | tr , ';'); print (($2) ? 1 : 0) }"
}

# every vector of the given inputs, one a line
vectors() {
  echo "$1" | awk -F, '{
    for (v = 0; v < 2 ^ NF; v++) {
      line = ""
      for (i = 1; i <= NF; i++) line = line (i > 1 ? "," : "") $i "=" int(v / 2 ^ (NF - i)) % 2
      print line
    }
  }'
}

header() {
  echo "* $1"
  echo ".lib $combined $2"
  echo ".include $(netlist_of "$3")"
  echo ".temp $4"
  echo "vpwr vpwr 0 $5"
  echo "vgnd vgnd 0 0"
  echo ".option num_threads=1"
}

run() {
  mkdir -p "$1"
  cp "$spinit" "$1/.spiceinit"
  (cd "$1" && HOME=$PWD ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null) || fail "ngspice failed in $1"
}

# logic at dc
# a three-state output is pulled to each rail in turn, and must follow the pull while disabled
echo "logic at dc: worst distance of the output from its rail, in % of the supply"
echo "(three-state outputs: every vector with a pull of $pull ohms to each rail, driving while enabled, the pull's rail while disabled)"
while read -r name output inputs expression enable load; do
  while read -r section temp vdd; do
    folder=$work/dc_${name}_$section
    mkdir -p "$folder"
    if [ "$enable" = 1 ]; then
      vectors "$inputs" | sed 's/$/ -/'
    else
      vectors "$inputs" | sed 's/$/ 0/; p; s/ 0$/ 1/'
    fi > "$folder/vectors"
    {
      header "$name at dc, every input vector at $section" "$section" "$name" "$temp" "$vdd"
      k=0
      while read -r vector rail; do
        echo "$vector" | tr , '\n' | while IFS== read -r pin level; do
          echo "v${k}_$pin $(echo "$pin" | tr 'A-Z' 'a-z')_$k 0 $(awk -v b="$level" -v vdd="$vdd" 'BEGIN { print b * vdd }')"
        done
        instance "$name" "$k" "$output"
        if [ "$rail" != - ]; then
          if [ "$rail" = 1 ]; then to=vpwr; else to=vgnd; fi
          echo "rpull_$k out_$k $to $pull"
        fi
        k=$((k + 1))
      done < "$folder/vectors"
      echo ".control"
      echo "op"
      k=0
      while read -r vector rail; do
        echo "print v(out_$k)"
        k=$((k + 1))
      done < "$folder/vectors"
      echo ".endc"
      echo ".end"
    } > "$folder/deck.sp"
    run "$folder"
    while read -r vector rail; do
      driving=$(logic "$vector" "$enable")
      if [ "$driving" = 1 ]; then
        echo "$vector 1 $(logic "$vector" "$expression")"
      else
        echo "$vector 0 $rail"
      fi
    done < "$folder/vectors" > "$folder/expected"
    sed -n 's/^v(out_\([0-9]*\)) = \(.*\)$/\1 \2/p' "$folder/ngspice.log" > "$folder/levels"
    awk -v name="$name" -v section="$section" -v vdd="$vdd" -v pulled="$([ "$enable" = 1 ] && echo 0 || echo 1)" '
      NR == FNR { driving[NR - 1] = $2; expected[NR - 1] = $3; count++; next }
      {
        if (!($1 in expected) || $2 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { garbled++; next }
        off = $2 - expected[$1] * vdd
        if (off < 0) off = -off
        if (driving[$1]) { if (off > worst) worst = off; driven++ }
        else { if (off > floating) floating = off; released++ }
        seen++
      }
      END {
        verdict = (seen == count && !garbled && worst <= 0.1 * vdd && floating <= 0.1 * vdd) ? "ok" : "FAIL"
        if (!pulled) {
          printf "%-26s %-3s %2d of %2d vectors %6.3f%%  %s\n", name, section, seen, count, worst / vdd * 100, verdict
        } else {
          if (!driven || !released) verdict = "FAIL"
          printf "%-26s %-3s %2d of %2d pulled vectors, enabled %6.3f%%, disabled %6.3f%%  %s\n", name, section, seen, count,
            worst / vdd * 100, floating / vdd * 100, verdict
        }
      }' "$folder/expected" "$folder/levels"
  done < "$work/corners"
done < "$work/cells"

read -r section temp vdd <<LINE
$(grep '^ss ' "$work/corners")
LINE
lead=0.1

# one instance for each side state that sensitises the pin and enables the output, input edge
# and slew: pin, side state, edge, slew, final output level
settle_instances() {
  for pin in $(echo "$2" | tr , ' '); do
    others=$(echo "$2" | tr , '\n' | grep -vx "$pin" | paste -sd, -)
    vectors "$others" | while read -r side; do
      if [ -n "$side" ]; then zero=$side,$pin=0 one=$side,$pin=1; else side=- zero=$pin=0 one=$pin=1; fi
      [ "$(logic "$zero" "$4")" = 1 ] && [ "$(logic "$one" "$4")" = 1 ] || continue
      low=$(logic "$zero" "$3")
      high=$(logic "$one" "$3")
      [ "$low" != "$high" ] || continue
      for edge in rise fall; do
        for slew in $slews; do
          if [ "$edge" = rise ]; then final=$high; else final=$low; fi
          echo "$pin $side $edge $slew $final"
        done
      done
    done
  done > "$1"
}

# settling deck of every instance at one load in pF; each instance measures the output's last
# crossing of 1% from its final rail, and of the slew thresholds
settle_deck() {
  folder=$1 name=$2 output=$3 load=$4 stop=$5 step=$6
  {
    header "$name settling at $load pF at ss" "$section" "$name" "$temp" "$vdd"
    k=0
    while read -r pin side edge slew final; do
      ramp=$(awk -v s="$slew" 'BEGIN { printf "%.6g", s / 0.6 }')
      if [ "$edge" = rise ]; then from=0 to=$vdd; else from=$vdd to=0; fi
      echo "v${k}_$pin $(echo "$pin" | tr 'A-Z' 'a-z')_$k 0 pwl(0 $from ${lead}n $from $(awk -v a="$lead" -v b="$ramp" 'BEGIN { print a + b }')n $to)"
      [ "$side" = - ] || echo "$side" | tr , '\n' | while IFS== read -r other level; do
        echo "v${k}_$other $(echo "$other" | tr 'A-Z' 'a-z')_$k 0 $(awk -v b="$level" -v vdd="$vdd" 'BEGIN { print b * vdd }')"
      done
      instance "$name" "$k" "$output"
      [ "$load" = 0 ] || echo "cload_$k out_$k 0 ${load}p"
      target=$(awk -v f="$final" -v vdd="$vdd" 'BEGIN { print f ? 0.99 * vdd : 0.01 * vdd }')
      echo ".meas tran last_$k when v(out_$k)=$target cross=last"
      if [ "$load" != 0 ]; then
        echo ".meas tran lower_$k when v(out_$k)=$(awk -v vdd="$vdd" 'BEGIN { print 0.2 * vdd }') cross=last"
        echo ".meas tran upper_$k when v(out_$k)=$(awk -v vdd="$vdd" 'BEGIN { print 0.8 * vdd }') cross=last"
      fi
      k=$((k + 1))
    done < "$folder/instances"
    echo ".tran $step ${stop}n"
    echo ".end"
  } > "$folder/deck.sp"
  run "$folder"
}

# settling at no load at ss
# the settle time runs from the end of the input ramp to the output's last crossing of 1% from
# its final rail
echo
echo "settling at ss with no load: worst time after the input ramp in ps, and the input edge that gave it"
while read -r name output inputs expression enable load; do
  folder=$work/settle_$name
  mkdir -p "$folder"
  settle_instances "$folder/instances" "$inputs" "$expression" "$enable"
  stop=$(echo "$slews" | awk -v lead="$lead" '{ for (i = 1; i <= NF; i++) if ($i > top) top = $i; print lead + top / 0.6 + 3 }')
  settle_deck "$folder" "$name" "$output" 0 "$stop" 2p
  awk -v lead="$lead" '
    NR == FNR { line[NR - 1] = $0; split($0, field, " "); ramp[NR - 1] = field[4] / 0.6; count++; next }
    /^last_[0-9]+ *=/ {
      split($1, name, "_")
      k = name[2]
      value = $3
      if (value !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) next
      settle[k] = (value * 1e9 - lead - ramp[k]) * 1e3
    }
    END {
      for (k = 0; k < count; k++) {
        split(line[k], field, " ")
        key = field[1] " " field[2]
        if (!(k in settle)) { worst[key] = "failed"; continue }
        if (worst[key] != "failed" && (!(key in worst) || settle[k] > worst[key])) {
          worst[key] = settle[k]
          at[key] = field[3] " " field[4]
        }
      }
      for (key in worst) print key, worst[key], at[key]
    }' "$folder/instances" "$folder/ngspice.log" | sort > "$folder/worst"
  [ -s "$folder/worst" ] || fail "no settling instance of $name"
  while read -r pin side value edge slew; do
    printf "%-26s %-3s %-12s %8s  input %s %s ns\n" "$name" "$pin" "$side" "$value" "$edge" "$slew"
  done < "$folder/worst"
done < "$work/cells"

# settling at the largest load at ss, against the bounds of cells/library.toml
# a deck of the characteriser stops settle_ns plus six times settle_kohm times the load after
# the ramp; the probe runs twice as long, so that a bound too small is measured, not only missed
echo
echo "settling at ss at the twin's largest load: worst time after the input ramp, worst 20 to 80% transition,"
echo "the resistance that the transition gives (over load times ln 4), the least settle_kohm that the"
echo "settle time needs with the cell's settle_ns, and the cell's bounds"
while read -r name output inputs expression enable load; do
  settle_ns=$(bound "$name" settle_ns)
  settle_kohm=$(bound "$name" settle_kohm)
  [ -n "$settle_ns" ] && [ -n "$settle_kohm" ] || fail "no settle bounds for $name in cells/library.toml"
  folder=$work/loaded_$name
  mkdir -p "$folder"
  settle_instances "$folder/instances" "$inputs" "$expression" "$enable"
  stop=$(echo "$slews" | awk -v lead="$lead" -v ns="$settle_ns" -v kohm="$settle_kohm" -v load="$load" '
    { for (i = 1; i <= NF; i++) if ($i > top) top = $i; print lead + top / 0.6 + 2 * (ns + 6 * kohm * load) }')
  settle_deck "$folder" "$name" "$output" "$load" "$stop" 5p
  awk -v lead="$lead" -v load="$load" -v ns="$settle_ns" -v kohm="$settle_kohm" -v name="$name" \
      -v noload="$work/settle_$name/worst" '
    BEGIN {
      while ((getline text < noload) > 0) {
        split(text, field, " ")
        if (field[3] == "failed") unsettled = 1
        else if (field[3] > quiet) quiet = field[3]
      }
    }
    NR == FNR { line[NR - 1] = $0; split($0, field, " "); ramp[NR - 1] = field[4] / 0.6; count++; next }
    /^(last|lower|upper)_[0-9]+ *=/ {
      split($1, label, "_")
      if ($3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) next
      value[label[1], label[2]] = $3 * 1e9
    }
    END {
      for (k = 0; k < count; k++) {
        if (!(("last", k) in value) || !(("lower", k) in value) || !(("upper", k) in value)) { failed++; continue }
        settle = value["last", k] - lead - ramp[k]
        transition = value["upper", k] - value["lower", k]
        if (transition < 0) transition = -transition
        if (settle > worst) { worst = settle; at = line[k] }
        if (transition > slowest) slowest = transition
        need = (settle - ns) / (6 * load)
        if (need > least) least = need
      }
      split(at, field, " ")
      verdict = (!failed && !unsettled && quiet <= ns * 1e3 && least <= kohm) ? "ok" : "FAIL"
      printf "%-26s %5.3g pF %8.3f ns (%s %s %s %s ns) %7.3f ns %6.3f kohm, needs %6.3f kohm, bounds %s ns %s kohm  %s\n",
        name, load, worst, field[1], field[2], field[3], field[4], slowest, slowest / (load * log(4)), least, ns,
        kohm, verdict
      if (failed) printf "%-26s %d of %d instances did not settle in the probe\n", name, failed, count
    }' "$folder/instances" "$folder/ngspice.log"
done < "$work/cells"
