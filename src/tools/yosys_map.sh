#!/usr/bin/env bash
set -euo pipefail

tools=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$tools/../.." && pwd)
design=$root/tests/cases/yosys/comparator4.v
top=comparator4
models=$root/verilog
out=build/yosys
abc_script=$tools/yosys_map.abc
max_input_bits=16

fail() {
  echo "yosys_map: $*" >&2
  exit 1
}

usage() {
  cat >&2 <<'END'
usage: yosys_map.sh [--design FILE --top MODULE] [--models DIR] [--out DIR] [--pending FILE] LIBERTY...
       yosys_map.sh --judge-log LOG LIBERTY
       yosys_map.sh --shapes LIBERTY...
END
  exit 2
}

# the library's file name, its library name and its cell names, one a line
library_names() {
  local lib=$1
  echo "$lib"
  basename "$lib" .lib
  sed -n -E 's/^[[:space:]]*(library|cell)[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\2/p' "$lib"
}

judge_log() {
  local log=$1 lib=$2
  [[ -s $log ]] || fail "$lib: the Yosys log $log is missing or empty"

  # refusals that leave the design unmapped
  local classes
  classes=$(sed -n 's/.*Library with only \([0-9][0-9]*\) cell classes cannot be used.*/\1/p' "$log" | head -n 1)
  [[ -z $classes ]] ||
    fail "$lib: the design is left unmapped, because ABC refuses a library of fewer than three cell functions (this one has $classes)"
  if grep -q 'Mapping has failed' "$log"; then
    fail "$lib: the design is left unmapped, because ABC found no mapping onto the library's cells"
  fi

  # errors
  local error
  error=$(grep -m 1 -E '^ERROR|^ABC: Error|cmd error|has failed' "$log" || true)
  [[ -z $error ]] || fail "$lib: Yosys reports an error: $error"
  grep -q '^End of script' "$log" || fail "$lib: the Yosys log $log ends before the end of its script"

  # warnings that name the library or one of its cells
  local names=() warning name
  mapfile -t names < <(library_names "$lib")
  while IFS= read -r warning; do
    for name in "${names[@]}"; do
      [[ $warning != *"$name"* ]] || fail "$lib: Yosys warns about the library: $warning"
    done
  done < <(grep -i 'warning' "$log" || true)
}

# runs one Yosys script and judges its log; a failure names the library
run_yosys() {
  local script=$1 log=$2 lib=$3 status=0
  yosys -s "$script" > "$log" 2>&1 || status=$?
  judge_log "$log" "$lib"
  ((status == 0)) || fail "$lib: Yosys exits with status $status, see $log"
}

# "TYPE COUNT AREA" lines from a stat -liberty report, then "area CHIP"; AREA is - where unknown
read_stat() {
  local stat=$1 lib=$2 result
  result=$(awk -v top="$top" '
    $0 ~ "^=== " top " ===$" { section = 1; next }
    section && /^ +[0-9]+ +([^ ]+ +)?cells$/ { total = $1; rows = 1; next }
    rows && /^ +[0-9]+ +[^ ]+( +[^ ]+)?$/ { print $NF, $1, (NF == 3 ? $2 : "-"); counted += $1; next }
    rows && /^ *$/ { rows = 0; next }
    rows { print "unparsed " $0; exit 1 }
    section && /^ +Chip area for module / { area = $NF }
    END {
      if (total == "") { print "unparsed: no cell total"; exit 1 }
      if (counted != total) { print "unparsed: cell rows add up to " counted " of " total; exit 1 }
      if (area != "") print "area", area
    }' "$stat") || fail "$lib: cannot read the stat report $stat: $(tail -n 1 <<< "$result")"
  echo "$result"
}

map_library() {
  local lib=$1
  [[ -e $lib ]] || fail "$lib: no such Liberty file"
  [[ -s $lib ]] || fail "$lib: the Liberty file is empty"
  [[ -s $design ]] || fail "$lib: no design $design"
  [[ -s $abc_script ]] || fail "$lib: no ABC script $abc_script"
  command -v yosys > /dev/null || fail "$lib: yosys is not on PATH"

  local label folder liberty
  label=$(basename "$lib" .lib)
  folder=$(mkdir -p "$out/$label" && cd "$out/$label" && pwd)
  liberty=$(realpath "$lib")
  rm -rf "${folder:?}"/*
  mkdir -p "$folder/tmp"

  # Yosys keeps ABC's copy of a Liberty file in a cache under TMPDIR that is keyed on the
  # file's path, so every run gets its own, and a rebuilt library is never read from a stale copy.
  export TMPDIR=$folder/tmp

  # every function through Yosys's own Liberty reader
  echo "read_liberty $liberty" > "$folder/read.ys"
  run_yosys "$folder/read.ys" "$folder/read.log" "$lib"

  # mapping
  cat > "$folder/map.ys" <<END
read_verilog $design
synth -flatten -top $top
abc -script $abc_script -liberty $liberty
opt_clean
tee -o $folder/stat.txt stat -liberty $liberty
tee -q -o $folder/ports.txt portlist $top
write_verilog -noexpr -noattr $folder/$top.mapped.v
END
  run_yosys "$folder/map.ys" "$folder/map.log" "$lib"

  # cells and area
  local stat types=() counts=() area="" type count cell_area
  stat=$(read_stat "$folder/stat.txt" "$lib")
  while read -r type count cell_area; do
    if [[ $type == area ]]; then
      area=$count
      continue
    fi
    [[ $type != *'$'* ]] || fail "$lib: cells of type $type left unmapped ($count)"
    [[ $cell_area != - ]] || fail "$lib: stat knows no area of cell $type"
    types+=("${type#\\}")
    counts+=("$count")
  done <<< "$stat"
  ((${#types[@]})) || fail "$lib: the mapped netlist holds no cells"
  [[ -n $area ]] || fail "$lib: the stat report $folder/stat.txt gives no chip area"
  local unmapped
  unmapped=$(sed -n -E 's/^ +(\\?\$[^ ]+) +[^ ]+ \($/\1/p' "$folder/$top.mapped.v" | sort -u | tr '\n' ' ')
  [[ -z $unmapped ]] || fail "$lib: cells left unmapped in the netlist: $unmapped"

  # inputs, every vector of which is run
  local inputs=() bits=0 name width
  while read -r direction width name; do
    [[ $direction == input ]] || continue
    [[ $width =~ ^\[([0-9]+):([0-9]+)\]$ ]] || fail "$lib: cannot read the port line '$direction $width $name'"
    inputs+=("in_$name")
    bits=$((bits + BASH_REMATCH[1] - BASH_REMATCH[2] + 1))
  done < <(grep -E '^(input|output|inout) ' "$folder/ports.txt")
  ((${#inputs[@]})) || fail "$lib: the design $top has no inputs"
  ((bits <= max_input_bits)) || fail "$lib: $top has $bits input bits, more than the $max_input_bits whose vectors are all run"
  local vectors=$((1 << bits))

  # simulation of the mapped netlist against the design
  {
    for type in "${types[@]}"; do
      [[ -s $models/$type.v ]] || fail "$lib: no Verilog model $models/$type.v of cell $type"
      echo "read_verilog $models/$type.v"
    done
    echo "read_verilog $design"
    echo "rename $top gold"
    echo "read_verilog $folder/$top.mapped.v"
    echo "rename $top gate"
    echo "hierarchy -check"
    echo "proc"
    echo "miter -equiv -flatten -make_outputs gold gate miter"
    echo "hierarchy -top miter"
    echo "tee -q -o $folder/vectors.txt eval -table $(IFS=,; echo "${inputs[*]}") miter"
    echo "sat -verify -prove trigger 0 -show-inputs miter"
  } > "$folder/simulate.ys"
  local status=0
  yosys -s "$folder/simulate.ys" > "$folder/simulate.log" 2>&1 || status=$?

  # every vector's trigger
  local verdict
  verdict=$(awk -v inputs="${#inputs[@]}" -v q="'" '
    /^ *$/ || /Executing EVAL pass/ || /^ *-+( +-+)* *\| *-+( +-+)* *$/ { next }
    !header {
      split($0, sides, "|")
      split(sides[1], signals, " ")
      count = split(sides[2], names, " ")
      for (i = 1; i <= count; i++) if (names[i] == "\\trigger") column = inputs + 1 + i
      if (!column) { print "unparsed: no trigger column"; exit 1 }
      header = 1
      next
    }
    NF != inputs + 1 + count || $(inputs + 1) != "|" { print "unparsed: " $0; exit 1 }
    {
      for (i = 1; i <= NF; i++)
        if (i != inputs + 1 && $i !~ ("^[0-9]+" q "[01]+$")) { print "unparsed: " $0; exit 1 }
      rows++
      if ($column == "1" q "1" && !differs++)
        for (i = 1; i <= inputs; i++) first = first (i > 1 ? "," : "") substr(signals[i], 5) "=" $i
    }
    END { if (header) print rows + 0, differs + 0, first }' "$folder/vectors.txt" 2> /dev/null) ||
    fail "$lib: cannot read the vector table $folder/vectors.txt: ${verdict:-no table}"
  local rows differs first
  read -r rows differs first <<< "$verdict"
  [[ -n ${rows:-} ]] || fail "$lib: the vector table $folder/vectors.txt is empty"
  ((rows == vectors)) || fail "$lib: $rows vectors run of $vectors"
  if ((differs)); then
    local hint=""
    ! grep -q 'cannot detect the invertor gate' "$folder/map.log" ||
      hint="; ABC finds no inverter in the library and maps wrongly without one"
    fail "$lib: the mapped netlist differs from $top on $differs of $vectors vectors, first at $first$hint"
  fi
  judge_log "$folder/simulate.log" "$lib"
  ((status == 0)) || fail "$lib: Yosys exits with status $status, see $folder/simulate.log"
  grep -q 'SAT proof finished - no model found: SUCCESS' "$folder/simulate.log" ||
    fail "$lib: the log $folder/simulate.log holds no SAT proof of equivalence"

  # summary
  local total=0 cells="" i
  for i in "${!types[@]}"; do
    total=$((total + counts[i]))
    cells+="${cells:+, }${types[i]} ${counts[i]}"
  done
  echo "yosys_map: $label: $total cells ($cells), chip area $area, $vectors of $vectors vectors equal, equivalence proven" |
    tee "$folder/summary.txt"
}

# the shape of every delay table, "ROWSxCOLUMNS COUNT"
table_shapes() {
  awk '
    /^[ \t]*(cell_rise|cell_fall|rise_transition|fall_transition)[ \t]*\(/ {
      table = 1; rows = 0; columns = 0; name = $0
      sub(/^[^(]*\([ \t]*"?/, "", name); sub(/"?[ \t]*\).*$/, "", name)
      start = NR
      next
    }
    table && /index_[12][ \t]*\(/ {
      list = $0
      if (list !~ /\("[^"]*"\)/) { print "unparsed index at line " NR; exit 1 }
      sub(/^[^"]*"/, "", list); sub(/".*$/, "", list)
      count = split(list, items, ",")
      if ($0 ~ /index_1/) rows = count; else columns = count
      next
    }
    table && /^[ \t]*}/ {
      # a disable arc'"'"'s scalar transitions carry no index and no template of a shape
      if (name == "scalar" && !rows && !columns) { table = 0; next }
      if (!rows || !columns) { print "table at line " start " has no index"; exit 1 }
      if (name ~ /^del_1_[0-9]+_[0-9]+$/) {
        split(name, parts, "_")
        if (parts[3] != rows || parts[4] != columns) { print "table at line " start " names " name " but is " rows "x" columns; exit 1 }
      }
      shapes[rows "x" columns]++
      table = 0
    }
    END { for (shape in shapes) print shape, shapes[shape] }' "$1"
}

shapes() {
  (($#)) || usage
  local lib report shape count other=0
  for lib; do
    [[ -e $lib ]] || fail "$lib: no such Liberty file"
    [[ -s $lib ]] || fail "$lib: the Liberty file is empty"
    report=$(table_shapes "$lib") || fail "$lib: cannot read its tables: $report"
    [[ -n $report ]] || fail "$lib: holds no delay tables"
    local listed=""
    while read -r shape count; do
      listed+="${listed:+, }$shape ($count)"
      [[ $shape == 7x7 ]] || other=1
    done < <(sort -t x -n -k1,1 -k2,2 <<< "$report")
    echo "yosys_map: $(basename "$lib" .lib): tables $listed"
  done
  ((other)) || fail "every library given holds only 7 by 7 tables: $*"
}

# a library that fails under a row miss:yosys:LIBRARY of the pending list is a listed miss, and
# one that maps under such a row fails, because the row must go
map_listed() {
  local lib=$1 label reason status=0
  label=$(basename "$lib" .lib)
  [[ -s $pending ]] || fail "$lib: no pending list $pending"
  reason=$(awk -v key="miss:yosys:$label" '$1 == key { $1 = ""; sub(/^ +/, ""); print; exit }' "$pending")
  ( map_library "$lib" ) || status=$?
  [[ -n $reason ]] || return "$status"
  ((status != 0)) || fail "$lib: maps, but $pending lists it as a miss; the row miss:yosys:$label must go"
  echo "yosys_map: $label: a listed miss in $pending: $reason"
}

# arguments
libraries=()
pending=""
mode=map
while (($#)); do
  case $1 in
    --design) design=$2; shift 2 ;;
    --top) top=$2; shift 2 ;;
    --models) models=$2; shift 2 ;;
    --out) out=$2; shift 2 ;;
    --pending) pending=$2; shift 2 ;;
    --judge-log) mode=judge; shift ;;
    --shapes) mode=shapes; shift ;;
    -h | --help) usage ;;
    -*) usage ;;
    *) libraries+=("$1"); shift ;;
  esac
done

case $mode in
  judge)
    ((${#libraries[@]} == 2)) || usage
    judge_log "${libraries[0]}" "${libraries[1]}"
    echo "yosys_map: ${libraries[0]}: no error and no warning about ${libraries[1]}"
    ;;
  shapes)
    shapes "${libraries[@]}"
    ;;
  map)
    ((${#libraries[@]})) || usage
    if ((${#libraries[@]} == 1)); then
      if [[ -n $pending ]]; then
        map_listed "${libraries[0]}"
      else
        map_library "${libraries[0]}"
      fi
      exit 0
    fi
    failed=()
    for lib in "${libraries[@]}"; do
      bash "${BASH_SOURCE[0]}" --design "$design" --top "$top" --models "$models" --out "$out" \
        ${pending:+--pending "$pending"} "$lib" || failed+=("$lib")
    done
    ((${#failed[@]} == 0)) || fail "${#failed[@]} of ${#libraries[@]} libraries failed: ${failed[*]}"
    ;;
esac
