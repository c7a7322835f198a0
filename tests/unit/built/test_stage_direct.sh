#!/usr/bin/env bash
# the stage comparison's bound, worst row, row matching and failures on hand-made CSVs
set -euo pipefail
work=$1
rm -rf "$work"
mkdir -p "$work"
compare=src/tools/stage_direct.sh
header=corner,net,driver,related_pin,when,edge,input_slew_ns,total_pf,ceff_pf,c1_pf,r_kohm,c2_pf,steps,sink,driver_delay_ns,wire_ns,elmore_ns,delay_ns

# an engine CSV of one state: rows of edge, slew, sink and delay
engine() {
  local file=$1; shift
  echo "$header" > "$file"
  while [ $# -gt 0 ]; do
    echo "tt,an,u_inv:Y,A,,$1,$2,0.008,0.007,0.001,0.01,0.006,3,$3,0.04,0,0,$4" >> "$file"
    shift 4
  done
}
direct() {
  local file=$1; shift
  echo "corner,state,edge,input_slew_ns,sink,delay_ns,sink_slew_ns,driver_delay_ns,driver_slew_ns" > "$file"
  while [ $# -gt 0 ]; do
    echo "tt,$1,$2,$3,$4,$5,0.03,0.04,0.03" >> "$file"
    shift 5
  done
}
passes() { "$compare" "$@" > "$work/out" 2>&1 || { cat "$work/out" >&2; echo "stage_direct test: expected a pass: $*" >&2; exit 1; }; }
fails() {
  if "$compare" "$@" > "$work/out" 2>&1; then cat "$work/out" >&2; echo "stage_direct test: expected a failure: $*" >&2; exit 1; fi
  grep -q "$expect" "$work/out" || { cat "$work/out" >&2; echo "stage_direct test: no '$expect'" >&2; exit 1; }
}

# just under and just past 10%, above and below the direct delay
direct "$work/direct.csv" s rise 0.224 u_nand:A 0.1
for delay in 0.10999 0.09001; do
  engine "$work/e.csv" rise 0.224 u_nand:A $delay
  passes --direct "$work/direct.csv" --bound 0.10 --gate tt:0.224 s="$work/e.csv"
done
for delay in 0.11001 0.08999; do
  engine "$work/e.csv" rise 0.224 u_nand:A $delay
  expect="lies past 10%" fails --direct "$work/direct.csv" --bound 0.10 --gate tt:0.224 s="$work/e.csv"
done

# the worst of two unequal errors in both orders, and a row of another slew only printed
direct "$work/two.csv" s rise 0.224 u_nand:A 0.1 s rise 0.224 u_aoi:B1 0.1 s rise 1.5 u_nand:A 0.01
for order in "u_nand:A 0.105 u_aoi:B1 0.092" "u_aoi:B1 0.092 u_nand:A 0.105"; do
  read -r first_sink first second_sink second <<< "$order"
  engine "$work/e.csv" rise 0.224 "$first_sink" "$first" rise 0.224 "$second_sink" "$second" rise 1.5 u_nand:A 0.05
  passes --direct "$work/two.csv" --bound 0.10 --gate tt:0.224 s="$work/e.csv"
  grep -q "2 gated rows, worst 8.00% at tt s rise slew 0.224 u_aoi:B1" "$work/out" ||
    { cat "$work/out" >&2; echo "stage_direct test: wrong worst row" >&2; exit 1; }
  grep -q "slew 1.5 u_nand:A: engine 50.00 ps, ngspice 10.00 ps, +400.0% (reported)" "$work/out" ||
    { cat "$work/out" >&2; echo "stage_direct test: the ungated row is not printed" >&2; exit 1; }
done

# the report mode gates nothing but still needs every row
engine "$work/e.csv" rise 0.224 u_nand:A 0.5
passes --direct "$work/direct.csv" --report s="$work/e.csv"

# failures: a missing engine row, a second state's row, two rows of one key, garbled numbers, missing files,
# no gated row
engine "$work/e.csv" rise 0.224 u_aoi:B1 0.1
expect="no engine row for tt s rise slew 0.224 u_nand:A" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:0.224 s="$work/e.csv"
engine "$work/e.csv" rise 0.224 u_nand:A 0.1
expect="no engine row for tt s" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:0.224 other="$work/e.csv"
engine "$work/e.csv" rise 0.224 u_nand:A 0.1 rise 0.224 u_nand:A 0.1
expect="two engine rows" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:0.224 s="$work/e.csv"
engine "$work/e.csv" rise 0.224 u_nand:A 0.1x
expect="garbled engine row" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:0.224 s="$work/e.csv"
direct "$work/garbled.csv" s rise 0.224 u_nand:A 1e-
engine "$work/e.csv" rise 0.224 u_nand:A 0.1
expect="garbled direct row" fails --direct "$work/garbled.csv" --bound 0.1 --gate tt:0.224 s="$work/e.csv"
expect="no $work/none.csv" fails --direct "$work/none.csv" --bound 0.1 --gate tt:0.224 s="$work/e.csv"
expect="no $work/none.csv for state s" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:0.224 s="$work/none.csv"
expect="no direct row is gated" fails --direct "$work/direct.csv" --bound 0.1 --gate tt:1.5 s="$work/e.csv"
expect="needs --bound and a --gate" fails --direct "$work/direct.csv" s="$work/e.csv"
echo "stage_direct test: passed"
