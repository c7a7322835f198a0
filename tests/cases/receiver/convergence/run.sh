#!/usr/bin/env bash
# the receiver decks of every own cell again with a quarter of the step cap and reltol ten times tighter, against
# the values of build/frag; usage: run.sh FOLDER JOBS CORNER [CORNER ...], from the project's root after make
set -euo pipefail
work=${1:?usage: run.sh FOLDER JOBS CORNER [CORNER ...]}
jobs=${2:?usage: run.sh FOLDER JOBS CORNER [CORNER ...]}
shift 2
[ $# -gt 0 ] || { echo "run.sh: no corner" >&2; exit 2; }
here=tests/cases/receiver/convergence
rm -rf "$work"
mkdir -p "$work/copy"
cp -r CMakeLists.txt src "$work/copy/"
patch -s -p1 -d "$work/copy" < "$here/reference.patch"
cmake -S "$work/copy" -B "$work/copy/build" -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build "$work/copy/build" --target smchar -j"$jobs" > /dev/null
smchar=$work/copy/build/bin/smchar
cells=$(awk -F'"' '/^\[\[cell\]\]/ { cell = 1 } cell && /^name/ { print $2; cell = 0 }' cells/library.toml)

for corner in "$@"; do
  for cell in $cells; do
    [ -s "build/frag/$corner/$cell.csv" ] || { echo "run.sh: no build/frag/$corner/$cell.csv; run make first" >&2; exit 1; }
    "$smchar" run --corner "$corner" --cell "$cell" --conventions "build/conventions/$corner.json" \
      --library cells/library.toml --frag-dir "$work/frag/$corner/" --pending signoff/pending --cache build/cache \
      --run-root "$work/run/$corner/$cell" --jobs "$jobs" | sed 's/^/  /'
    # receiver rows by group, state, slew and table, table value against reference
    python3 - "$cell" "$corner" "build/frag/$corner/$cell.csv" "$work/frag/$corner/$cell.csv" <<'PYTHON'
import csv, sys
cell, corner, table_path, reference_path = sys.argv[1:]
def rows(path):
    with open(path, newline="") as file:
        return {(row[3], row[4], row[5], row[8]): float(row[6]) for row in csv.reader(file)
                if row[0] == "receiver" and not row[5].startswith("settled")}
table, reference = rows(table_path), rows(reference_path)
if not reference or set(table) != set(reference):
    sys.exit(f"run.sh: {cell} {corner}: the receiver rows of the two runs differ")
worst = max(reference, key=lambda key: abs(table[key] / reference[key] - 1))
print(f"{cell} {corner}: {len(reference)} values, worst {100 * abs(table[worst] / reference[worst] - 1):.3f}% "
      f"({worst[1]} {worst[2]} {worst[3]})")
PYTHON
  done
done
