#!/bin/sh
set -eu

: "${PDK_ROOT:?PDK_ROOT must point at the folder holding sky130A}"
cd "$(dirname "$0")/../../.."
root=$PWD
here=tests/cases/offset
smchar=${SMCHAR:-build/cmake/bin/smchar}
combined=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
kit_netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# model lines of a corner section
models() {
  awk -v section="$1" -v folder="$(dirname "$combined")" '
    tolower($1) == ".lib" && $2 == section { inside = 1; next }
    inside && tolower($1) == ".endl" { exit }
    inside && tolower($1) == ".param" { print }
    inside && tolower($1) == ".include" { print ".include " ($2 ~ /^\// ? $2 : folder "/" $2) }
  ' "$combined"
}

# settle bound of a cell or of the cell it is twin to
settle_kohm() {
  awk -v cell="$1" '
    { gsub(/"/, "") }
    /^\[\[cell\]\]/ { name = ""; twin = "" }
    $1 == "name" { name = $3 }
    $1 == "twin" { twin = $3 }
    $1 == "settle_kohm" && (name == cell || twin == cell) { print $3; exit }
  ' cells/library.toml
}

# subckt ports as deck nodes
connections() {
  awk -v cell="$1" '
    tolower($1) == ".subckt" && $2 == cell {
      for (i = 3; i <= NF; i++) {
        port = $i
        if (port == "VPWR" || port == "VPB") node = "vpwr"
        else if (port == "VGND" || port == "VNB") node = "vgnd"
        else node = tolower(port)
        printf "%s%s", (i > 3 ? " " : ""), node
      }
      print ""
      exit
    }
  ' "$2"
}

# fill a deck template, models line by line and fields from the sed file
fill() {
  sed -e "/^{models}\$/{r $3" -e "d" -e "}" -f "$2" "$1"
}

# value in ps of one ngspice run, empty when a measure failed or the output did not settle
simulate() {
  folder=$1 template=$2 fields=$3 init=$4
  mkdir -p "$folder"
  fill "$template" "$fields" "$work/models_$section.spice" > "$folder/deck.sp"
  if [ "$init" = kit ]; then cp "$spinit" "$folder/.spiceinit"; fi
  # ngspice reads a .spiceinit from HOME when the run folder has none
  (cd "$folder" && HOME=$PWD ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null) || true
  sed -n 's/^RESULT //p' "$folder/ngspice.log" | awk -v figure="$figure" -v rail="$rail" -v vdd="$vdd" '
    {
      for (i = 1; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
      number = "^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$"
      if (value[figure] !~ number || value["settled"] !~ number) exit
      off = value["settled"] - rail
      if (off < 0) off = -off
      if (off > 0.01 * vdd) exit
      printf "%.3f\n", value[figure] * 1e12
    }'
}

# value in ps from smchar sample, reference settings when asked
sample() {
  log=$work/sample_${item}_$1.log
  if [ "$1" = ref ]; then flag=--reference; else flag=; fi
  "$smchar" sample --corner "$corner" --cell "$cell" --conventions "build/conventions/$corner.json" \
    --library cells/library.toml --decks decks --pin "$pin" --output "$output" --state "$state" \
    --point "$slew:$load" --cache "$work/cache" --run-root "$work/runs" --jobs 2 $flag > "$log" 2>&1 < /dev/null ||
    return 0
  awk -F, -v column="$column" '/^[0-9.]+,/ && NF == 6 { printf "%.3f\n", $column * 1e3; exit }' "$log"
}

grep -v '^#' "$here/items.txt" | grep -v '^[[:space:]]*$' > "$work/items"
item=0
while read -r cell corner pin output side figure edge slew load table signoff; do
  item=$((item + 1))

  # corner
  section=${corner%%_*}
  rest=${corner#*_}
  temp=$(echo "${rest%%_*}" | sed -e 's/C$//' -e 's/^n/-/' | awk '{ print $1 + 0 }')
  vdd=$(echo "${rest#*_}" | tr v .)
  [ -s "$work/models_$section.spice" ] || models "$section" > "$work/models_$section.spice"
  [ -s "$work/models_$section.spice" ] || fail "no section $section in $combined"

  # cell
  case $cell in
    sky130_fd_sc_hd__*) netlist=$kit_netlist ;;
    *) netlist=$root/cells/$cell.spice ;;
  esac
  ports=$(connections "$cell" "$netlist")
  [ -n "$ports" ] || fail "no subckt $cell in $netlist"
  kohm=$(settle_kohm "$cell")
  [ -n "$kohm" ] || fail "no settle_kohm for $cell in cells/library.toml"
  input=$(echo "$pin" | tr 'A-Z' 'a-z')
  node=$(echo "$output" | tr 'A-Z' 'a-z')
  if [ "$side" = - ]; then
    state= side_line=
  else
    state=$side
    side_pin=$(echo "${side%%=*}" | tr 'A-Z' 'a-z')
    side_level=$(awk -v bit="${side#*=}" -v vdd="$vdd" 'BEGIN { print bit == 1 ? vdd : 0 }')
    side_line="vside_$side_pin $side_pin 0 $side_level"
  fi

  # plan of the old stimulus
  # the full ramp is the slew over 0.6, the share of the swing between 20 and 80%
  eval "$(awk -v slew="$slew" -v load="$load" -v kohm="$kohm" 'BEGIN {
    ramp = slew / 0.6 * 1e-9
    cload = load * 1e-12
    settle = 0.2e-9 + 6 * kohm * 1e3 * cload
    fastest = 5e-12 + 0.5e3 * cload
    if (fastest < ramp / 20) fastest = ramp / 20
    step = (ramp < fastest ? ramp : fastest) / 20
    prepare = 0.1e-9
    falling = prepare + ramp + settle
    rising = falling + ramp + settle
    stop = rising + ramp + settle
    lead = 1e-12
    printf "ramp=%.9g cload=%.9g step=%.9g\n", ramp, cload, step
    printf "prepare=%.9g prepared=%.9g falling=%.9g fallen=%.9g\n", prepare, prepare + ramp, falling, falling + ramp
    printf "rising=%.9g risen=%.9g stop=%.9g end=%.9g\n", rising, rising + ramp, stop, stop + 2 * step
    printf "lead=%.9g ramped=%.9g steady_stop=%.9g steady_end=%.9g\n", lead, lead + ramp, lead + ramp + settle,
      lead + ramp + settle + 2 * step
  }')"

  # both cells invert, so the input falls for an output rise
  low=$(awk -v vdd="$vdd" 'BEGIN { printf "%.9g", 0.2 * vdd }')
  high=$(awk -v vdd="$vdd" 'BEGIN { printf "%.9g", 0.8 * vdd }')
  half=$(awk -v vdd="$vdd" 'BEGIN { printf "%.9g", 0.5 * vdd }')
  case $edge in
    rise) input_edge=fall first=$low second=$high level=$vdd other=0 from=$falling until=$rising rail=$vdd ;;
    fall) input_edge=rise first=$high second=$low level=0 other=$vdd from=$rising until=$stop rail=0 ;;
    *) fail "item $item: output edge $edge is neither rise nor fall" ;;
  esac
  case $figure in
    delay) column=3 ;;
    slew) column=5 ;;
    *) fail "item $item: figure $figure is neither delay nor slew" ;;
  esac
  if [ "$edge" = fall ]; then column=$((column + 1)); fi

  # fields common to both decks
  common=$work/common_$item.sed
  {
    echo "s|{title}|$cell $pin to $output ($side) at $corner, $figure of the output $edge|"
    echo "s|{netlist}|$netlist|"
    echo "s|{temp}|$temp|"
    echo "s|{vdd}|$vdd|g"
    echo "s|{side}|$side_line|"
    echo "s|{input}|$input|g"
    echo "s|{output}|$node|g"
    echo "s|{connections}|$ports|"
    echo "s|{subckt}|$cell|"
    echo "s|{load}|$cload|"
    echo "s|{step}|$step|g"
    echo "s|{half}|$half|g"
    echo "s|{first}|$first|"
    echo "s|{second}|$second|"
    echo "s|{input_edge}|$input_edge|g"
    echo "s|{output_edge}|$edge|g"
  } > "$common"

  segments=$work/segments_$item.sed
  {
    cat "$common"
    for name in prepare prepared falling fallen rising risen stop end from until; do
      eval "echo \"s|{$name}|\$$name|g\""
    done
  } > "$segments"

  steady=$work/steady_$item.sed
  {
    cat "$common"
    echo "s|{level}|$level|g"
    echo "s|{other}|$other|g"
    echo "s|{lead}|$lead|g"
    echo "s|{ramped}|$ramped|g"
    echo "s|{stop}|$steady_stop|g"
    echo "s|{end}|$steady_end|g"
  } > "$steady"

  v0=$(simulate "$work/item$item/v0" "$here/segments.sp" "$segments" none)
  v1=$(simulate "$work/item$item/v1" "$here/segments.sp" "$segments" kit)
  v2=$(simulate "$work/item$item/v2" "$here/steady.sp" "$steady" kit)
  v3=$(sample v3)
  ref=$(sample ref)
  for version in v0 v1 v2 v3 ref; do
    eval "value=\$$version"
    [ -n "$value" ] || fail "item $item ($cell $corner $pin $figure $edge): no $version value"
  done

  awk -v item="$item" -v table="$table" -v signoff="$signoff" -v v0="$v0" -v v1="$v1" -v v2="$v2" -v v3="$v3" \
    -v ref="$ref" -v arc="$cell $corner $pin>$output $side $figure $edge $slew/$load" 'BEGIN {
    printf "%4d %9.2f %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %+8.2f %+8.2f  %s\n", item, table, signoff, v0, v1, v2, v3,
      ref, (v3 - signoff) / signoff * 100, (ref - signoff) / signoff * 100, arc
  }' >> "$work/rows"
done < "$work/items"

[ "$item" -gt 0 ] || fail "no items in $here/items.txt"
printf "%4s %9s %9s %9s %9s %9s %9s %9s %8s %8s  %s\n" item table signoff v0 v1 v2 v3 ref 'v3 %' 'ref %' \
  'cell corner pin>output side figure edge slew_ns/load_pf'
cat "$work/rows"
