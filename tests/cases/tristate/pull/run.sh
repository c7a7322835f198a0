#!/bin/sh
# The pull candidates against the kit's disable tables of the ebufn_4 twin at three corners, on the
# kit grid without refinement, and the choice among them. Run from a built tree after make conventions.
set -eu
cd "$(dirname "$0")/../../../.."
smchar=build/cmake/bin/smchar
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
out=tests/cases/tristate/pull

for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  "$smchar" pull-sweep --corner "$corner" --cell sky130_fd_sc_hd__ebufn_4 --conventions "build/conventions/$corner.json" \
    --library cells/library.toml --pull 1 --pull 3 --pull 10 --pull 30 --pull 100 --pull 300 \
    --cache "$work/cache" --run-root "$work/run" --jobs "${JOBS:-2}" > "$work/$corner.csv" 2> "$work/$corner.err"
done

{
  echo "pull candidates against the kit's disable tables of sky130_fd_sc_hd__ebufn_4, on its kit grid"
  echo "(median_pct: median of |own - kit| / |kit| over cell_rise and cell_fall; inf: refused by the 5% guard on the driven level)"
  head -n 1 "$work/tt_025C_1v80.csv"
  for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do tail -n +2 "$work/$corner.csv"; done
  echo
  for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
    grep -h "past the 5%" "$work/$corner.err" | sed "s/^pull-sweep: deck [^ ]* point 0 /$corner /" || true
  done
  echo
  "$smchar" pull-choose "$work"/tt_025C_1v80.csv "$work"/ss_100C_1v60.csv "$work"/ff_n40C_1v95.csv
} > "$out/result.txt"
cat "$out/result.txt"
