#!/usr/bin/env bash
# stage delays of smceff against direct ngspice runs of the same stage
# usage: stage_direct.sh --direct FILE (--bound SHARE --gate CORNER:SLEW [--gate ...] | --report) STATE=ENGINE_CSV [...]
# Every row of the direct file must find exactly one engine row (corner, edge, input slew, sink) in its state's
# CSV. A gated row (its corner and input slew named by a --gate) fails past the bound; the others are printed.
# --report gates nothing.
set -euo pipefail
direct=""
bound=""
report=0
gates=()
engines=()
while [ $# -gt 0 ]; do
  case $1 in
    --direct) direct=$2; shift 2 ;;
    --bound) bound=$2; shift 2 ;;
    --gate) gates+=("$2"); shift 2 ;;
    --report) report=1; shift ;;
    *=*) engines+=("$1"); shift ;;
    *) echo "stage_direct: unknown argument $1" >&2; exit 2 ;;
  esac
done
[ -n "$direct" ] && [ ${#engines[@]} -gt 0 ] || { echo "stage_direct: needs --direct and at least one STATE=CSV" >&2; exit 2; }
if [ "$report" = 1 ]; then
  [ -z "$bound" ] && [ ${#gates[@]} -eq 0 ] || { echo "stage_direct: --report takes no bound or gate" >&2; exit 2; }
  bound=1
else
  [ -n "$bound" ] && [ ${#gates[@]} -gt 0 ] || { echo "stage_direct: needs --bound and a --gate, or --report" >&2; exit 2; }
fi
[ -s "$direct" ] || { echo "stage_direct: no $direct" >&2; exit 1; }
for engine in "${engines[@]}"; do
  [ -s "${engine#*=}" ] || { echo "stage_direct: no ${engine#*=} for state ${engine%%=*}" >&2; exit 1; }
done

# engine rows tagged by state, then the direct rows
{
  for engine in "${engines[@]}"; do
    awk -v state="${engine%%=*}" 'BEGIN { FS = "," } { print "engine," state "," $0 }' "${engine#*=}"
  done
  awk '{ print "direct," $0 }' "$direct"
} | awk -v bound="$bound" -v report="$report" -v gates="$(IFS=' '; echo "${gates[*]:-}")" '
  BEGIN { FS = ","; OFS = ","; failed = 0; gated = 0; worst = -1
          number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
          if (bound !~ number || bound <= 0) { print "stage_direct: bound " bound " is not a share above zero" > "/dev/stderr"; exit 2 }
          count = split(gates, list, " ")
          for (g = 1; g <= count; g++) { split(list[g], part, ":"); gate[part[1]] = gate[part[1]] " " part[2] } }
  function key(corner, state, edge, slew, sink) { return corner SUBSEP state SUBSEP edge SUBSEP sprintf("%.6g", slew) SUBSEP sink }
  function bad(what) { print "stage_direct: " what > "/dev/stderr"; failed = 1 }
  $1 == "engine" && $3 == "corner" { for (c = 3; c <= NF; c++) column[$2, $c] = c; next }
  $1 == "engine" {
    state = $2
    if (!((state, "delay_ns") in column)) { bad("the CSV of state " state " has no header with delay_ns"); next }
    c = column[state, "corner"]; e = column[state, "edge"]; s = column[state, "input_slew_ns"]; k = column[state, "sink"]
    d = column[state, "delay_ns"]
    if ($s !~ number || $d !~ number) { bad("garbled engine row of state " state ": " $0); next }
    if (key($c, state, $e, $s, $k) in engine) { bad("two engine rows for " $c " " state " " $e " slew " $s " " $k); next }
    engine[key($c, state, $e, $s, $k)] = $d
    next
  }
  $1 == "direct" && $2 == "corner" { next }
  $1 == "direct" {
    if (NF < 7 || $5 !~ number || $7 !~ number) { bad("garbled direct row: " $0); next }
    k = key($2, $3, $4, $5, $6)
    if (!(k in engine)) { bad("no engine row for " $2 " " $3 " " $4 " slew " $5 " " $6); next }
    error = (engine[k] - $7) / $7
    is_gated = index(gate[$2] " ", " " sprintf("%.6g", $5) " ") > 0
    mark = is_gated ? "gated" : "reported"
    printf "stage_direct: %s %s %s slew %s %s: engine %.2f ps, ngspice %.2f ps, %+.1f%% (%s)\n", $2, $3, $4, $5, $6,
      engine[k] * 1e3, $7 * 1e3, error * 100, mark
    if (is_gated) {
      gated++
      size = error < 0 ? -error : error
      if (size > worst) { worst = size; where = $2 " " $3 " " $4 " slew " $5 " " $6 }
      if (size > bound) bad($2 " " $3 " " $4 " slew " $5 " " $6 ": " sprintf("%+.2f%%", error * 100) " lies past " bound * 100 "%")
    }
  }
  END {
    if (gated == 0 && !report) bad("no direct row is gated")
    if (gated > 0) printf "stage_direct: %d gated rows, worst %.2f%% at %s, bound %g%%\n", gated, worst * 100, where, bound * 100
    exit failed
  }'
