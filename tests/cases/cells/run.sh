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

# cell, twin, output, inputs, function as an awk expression of the inputs
cat > "$work/cells" <<'LIST'
sm_a21oi_1 sky130_fd_sc_hd__a21oi_1 Y A1,A2,B1 !((A1&&A2)||B1)
sm_mux2_1 sky130_fd_sc_hd__mux2_1 X A0,A1,S S?A1:A0
LIST

# section, temperature, supply
cat > "$work/corners" <<'LIST'
tt 25 1.8
ss 100 1.6
ff -40 1.95
LIST

# settling inputs at ss, in ns of 20 to 80% slew
slews="0.01 0.2236 5.0"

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
}

run() {
  mkdir -p "$1"
  cp "$spinit" "$1/.spiceinit"
  (cd "$1" && HOME=$PWD ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null) || fail "ngspice failed in $1"
}

# logic at dc
echo "logic at dc: worst distance of the output from its rail, in % of the supply"
while read -r cell twin output inputs expression; do
  for name in "$cell" "$twin"; do
    while read -r section temp vdd; do
      folder=$work/dc_${name}_$section
      mkdir -p "$folder"
      vectors "$inputs" > "$folder/vectors"
      {
        header "$name at dc, every input vector at $section" "$section" "$name" "$temp" "$vdd"
        k=0
        while read -r vector; do
          echo "$vector" | tr , '\n' | while IFS== read -r pin level; do
            echo "v${k}_$pin $(echo "$pin" | tr 'A-Z' 'a-z')_$k 0 $(awk -v b="$level" -v vdd="$vdd" 'BEGIN { print b * vdd }')"
          done
          instance "$name" "$k" "$output"
          k=$((k + 1))
        done < "$folder/vectors"
        echo ".control"
        echo "op"
        k=0
        while read -r vector; do
          echo "print v(out_$k)"
          k=$((k + 1))
        done < "$folder/vectors"
        echo ".endc"
        echo ".end"
      } > "$folder/deck.sp"
      run "$folder"
      while read -r vector; do
        echo "$vector $(logic "$vector" "$expression")"
      done < "$folder/vectors" > "$folder/expected"
      sed -n 's/^v(out_\([0-9]*\)) = \(.*\)$/\1 \2/p' "$folder/ngspice.log" > "$folder/levels"
      awk -v name="$name" -v section="$section" -v vdd="$vdd" '
        NR == FNR { expected[NR - 1] = $2; count++; next }
        {
          off = $2 - expected[$1] * vdd
          if (off < 0) off = -off
          if (off > worst) worst = off
          seen++
        }
        END {
          verdict = (seen == count && worst <= 0.1 * vdd) ? "ok" : "FAIL"
          printf "%-26s %-3s %2d of %2d vectors %6.3f%%  %s\n", name, section, seen, count, worst / vdd * 100, verdict
        }' "$folder/expected" "$folder/levels"
    done < "$work/corners"
  done
done < "$work/cells"

# settling at no load at ss
# one instance for each sensitising side state, input edge and slew; the settle time runs
# from the end of the input ramp to the output's last crossing of 1% from its final rail
echo
echo "settling at ss with no load: worst time after the input ramp in ps, and the input edge that gave it"
read -r section temp vdd <<LINE
$(grep '^ss ' "$work/corners")
LINE
lead=0.1
while read -r cell twin output inputs expression; do
  for name in "$cell" "$twin"; do
    folder=$work/settle_$name
    mkdir -p "$folder"
    : > "$folder/instances"
    for pin in $(echo "$inputs" | tr , ' '); do
      others=$(echo "$inputs" | tr , '\n' | grep -vx "$pin" | paste -sd, -)
      for side in $(vectors "$others"); do
        low=$(logic "$side,$pin=0" "$expression")
        high=$(logic "$side,$pin=1" "$expression")
        [ "$low" != "$high" ] || continue
        for edge in rise fall; do
          for slew in $slews; do
            if [ "$edge" = rise ]; then final=$high; else final=$low; fi
            echo "$pin $side $edge $slew $final" >> "$folder/instances"
          done
        done
      done
    done
    {
      header "$name settling at no load at ss" "$section" "$name" "$temp" "$vdd"
      k=0
      while read -r pin side edge slew final; do
        ramp=$(awk -v s="$slew" 'BEGIN { printf "%.6g", s / 0.6 }')
        if [ "$edge" = rise ]; then from=0 to=$vdd; else from=$vdd to=0; fi
        echo "v${k}_$pin $(echo "$pin" | tr 'A-Z' 'a-z')_$k 0 pwl(0 $from ${lead}n $from $(awk -v a="$lead" -v b="$ramp" 'BEGIN { print a + b }')n $to)"
        echo "$side" | tr , '\n' | while IFS== read -r other level; do
          echo "v${k}_$other $(echo "$other" | tr 'A-Z' 'a-z')_$k 0 $(awk -v b="$level" -v vdd="$vdd" 'BEGIN { print b * vdd }')"
        done
        instance "$name" "$k" "$output"
        target=$(awk -v f="$final" -v vdd="$vdd" 'BEGIN { print f ? 0.99 * vdd : 0.01 * vdd }')
        echo ".meas tran last_$k when v(out_$k)=$target cross=last"
        k=$((k + 1))
      done < "$folder/instances"
      stop=$(echo "$slews" | awk -v lead="$lead" '{ for (i = 1; i <= NF; i++) if ($i > top) top = $i; print lead + top / 0.6 + 3 }')
      echo ".tran 2p ${stop}n"
      echo ".end"
    } > "$folder/deck.sp"
    run "$folder"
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
      }' "$folder/instances" "$folder/ngspice.log" | sort | while read -r pin side value edge slew; do
      printf "%-26s %-3s %-12s %8s  input %s %s ns\n" "$name" "$pin" "$side" "$value" "$edge" "$slew"
    done
  done
done < "$work/cells"
