#!/usr/bin/env bash
set -euo pipefail

smviews=$1
scratch=$2
script=src/tools/yosys_map.sh
cases=tests/cases/yosys
failures=0

rm -rf "$scratch"
mkdir -p "$scratch"

check() {
  local name=$1 expected=$2 pattern=$3 status=0
  shift 3
  "$@" > "$scratch/output" 2>&1 || status=$?
  if [[ $expected == pass && $status -ne 0 ]] || [[ $expected == fail && $status -eq 0 ]]; then
    echo "FAILED: $name: expected to $expected, exit status $status"
    cat "$scratch/output"
    failures=$((failures + 1))
  elif ! grep -q -- "$pattern" "$scratch/output"; then
    echo "FAILED: $name: the output lacks '$pattern'"
    cat "$scratch/output"
    failures=$((failures + 1))
  else
    echo "ok: $name"
  fi
}

# models of the case libraries' cells
"$smviews" verilog --library tests/cases/views/mux.toml --out-dir "$scratch/models"
mkdir -p "$scratch/no_models"
map=(bash "$script" --models "$scratch/models" --out "$scratch/out")

# mapping
check "three cells map the comparator" pass "256 of 256 vectors equal, equivalence proven" \
  "${map[@]}" "$cases/three_cells.lib"
check "a missing library fails" fail "absent.lib: no such Liberty file" "${map[@]}" "$scratch/absent.lib"
: > "$scratch/empty.lib"
check "an empty library fails" fail "empty.lib: the Liberty file is empty" "${map[@]}" "$scratch/empty.lib"
check "a garbled library fails" fail "garbled.lib: Yosys reports an error" "${map[@]}" "$cases/garbled.lib"
check "an inverter alone leaves the design unmapped" fail "nand_missing.lib: the design is left unmapped" \
  "${map[@]}" "$cases/nand_missing.lib"
check "a flip-flop that ABC does not map fails" fail 'cells of type $_DFF_P_ left unmapped' \
  bash "$script" --design "$cases/toggle.v" --top toggle --models "$scratch/models" --out "$scratch/out" "$cases/three_cells.lib"
check "a function that contradicts the model fails on the vectors" fail "differs from comparator4 on" \
  "${map[@]}" "$cases/wrong_function.lib"
check "a cell without a model fails" fail "no Verilog model" \
  bash "$script" --models "$scratch/no_models" --out "$scratch/out" "$cases/three_cells.lib"
check "one failing library of two fails the run" fail "1 of 2 libraries failed" \
  "${map[@]}" "$cases/three_cells.lib" "$cases/nand_missing.lib"

# logs
# listed misses
printf 'miss:yosys:nand_missing       no NAND in the library\n' > "$scratch/pending"
check "a failing library under a row is a listed miss" pass "nand_missing: a listed miss" \
  "${map[@]}" --pending "$scratch/pending" "$cases/nand_missing.lib"
printf 'miss:yosys:three_cells        listed although it maps\n' > "$scratch/pending_passing"
check "a library that maps under a row fails" fail "the row miss:yosys:three_cells must go" \
  "${map[@]}" --pending "$scratch/pending_passing" "$cases/three_cells.lib"
check "a failing library without a row fails" fail "left unmapped" \
  "${map[@]}" --pending "$scratch/pending_passing" "$cases/nand_missing.lib"
check "a missing pending list fails" fail "no pending list" \
  "${map[@]}" --pending "$scratch/absent_pending" "$cases/nand_missing.lib"
check "a listed miss among two libraries leaves the run passing" pass "nand_missing: a listed miss" \
  "${map[@]}" --pending "$scratch/pending" "$cases/three_cells.lib" "$cases/nand_missing.lib"

check "a clean log passes" pass "no error and no warning" bash "$script" --judge-log "$cases/map_clean.txt" "$cases/three_cells.lib"
check "a warning about a cell fails" fail "Yosys warns about the library" \
  bash "$script" --judge-log "$cases/library_warning.txt" "$cases/three_cells.lib"
sed '/^End of script/d' "$cases/map_clean.txt" > "$scratch/cut.txt"
check "a log cut short fails" fail "ends before the end of its script" \
  bash "$script" --judge-log "$scratch/cut.txt" "$cases/three_cells.lib"
sed 's/^3.1.2. Re-integrating ABC results./ERROR: ABC failed with status B/' "$cases/map_clean.txt" > "$scratch/error.txt"
check "a log with an error fails" fail "Yosys reports an error" \
  bash "$script" --judge-log "$scratch/error.txt" "$cases/three_cells.lib"
check "a missing log fails" fail "missing or empty" bash "$script" --judge-log "$scratch/absent.txt" "$cases/three_cells.lib"

# table shapes
check "7 by 7 tables alone fail" fail "only 7 by 7 tables" bash "$script" --shapes "$cases/square_7x7.lib"
check "one library past 7 by 7 passes" pass "nand_missing: tables 2x3 (4)" \
  bash "$script" --shapes "$cases/square_7x7.lib" "$cases/nand_missing.lib"
check "a library without tables fails" fail "holds no delay tables" bash "$script" --shapes "$cases/garbled.lib"
sed 's/("del_1_2_3")/("del_1_7_7")/' "$cases/nand_missing.lib" > "$scratch/misnamed.lib"
check "a table whose template names another shape fails" fail "names del_1_7_7 but is 2x3" \
  bash "$script" --shapes "$scratch/misnamed.lib"
check "a missing library fails the shape check" fail "no such Liberty file" bash "$script" --shapes "$scratch/absent.lib"
# a disable arc's scalar transitions are passed over, and add no shape
awk '/^ *cell_fall *\(/ && !done { print "                rise_transition (\"scalar\") {\n                    values(\"0\");\n                }"; done = 1 } { print }' \
  "$cases/square_7x7.lib" > "$scratch/scalar.lib"
check "scalar tables add no shape" fail "only 7 by 7 tables" bash "$script" --shapes "$scratch/scalar.lib"
check "scalar tables beside a library past 7 by 7 pass" pass "nand_missing: tables 2x3 (4)" \
  bash "$script" --shapes "$scratch/scalar.lib" "$cases/nand_missing.lib"

((failures == 0)) || { echo "$failures checks failed"; exit 1; }
