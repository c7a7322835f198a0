#!/usr/bin/env bash
# a change to the manual alone makes no fragment stale, and the sample characterised again into a
# fresh folder through the project's cache runs no ngspice job; counted from the runs' records. The
# decks pack their points by the number of job slots, so the run takes the slots of the build, which
# make test passes as SM_JOBS
set -euo pipefail
work=$1
jobs=${SM_JOBS:?release_cache: SM_JOBS, the job slots of the build, is not set; run it through make test}
rm -rf "$work"
mkdir -p "$work"
unset MAKEFLAGS MAKELEVEL MFLAGS

# what make would run if the manual and the README had changed
make --no-print-directory -n -W doc/characterisation.rst -W doc/design_review.rst -W README.md sample lib > "$work/dry.out"
if grep -q "smchar run\|smchar merge" "$work/dry.out"; then
  echo "release_cache: a change to the manual remakes a fragment or a library:" >&2
  grep "smchar run\|smchar merge" "$work/dry.out" >&2
  exit 1
fi

# the sample again, into a folder of its own
make --no-print-directory sample JOBS="$jobs" FRAG_ROOT="$work/frag" RUN_ROOT="$work/run" > "$work/sample.out" 2>&1 ||
  { tail -20 "$work/sample.out" >&2; exit 1; }
shopt -s nullglob
records=("$work"/frag/*/*.stats.json)
[ "${#records[@]}" -gt 0 ] || { echo "release_cache: the sample wrote no record" >&2; exit 1; }
expected=$(make --no-print-directory -s -f Makefile -f - print-sample <<< 'print-sample: ; @echo $(words $(SAMPLE_FRAGMENTS))')
[ "${#records[@]}" -eq "$expected" ] || { echo "release_cache: ${#records[@]} records for $expected fragments" >&2; exit 1; }
python3 - "${records[@]}" <<'PY'
import json, sys
decks = run = 0
for path in sys.argv[1:]:
    stats = json.load(open(path))
    for key in ("decks", "cached_decks", "convergence_decks", "convergence_cached_decks"):
        if not isinstance(stats.get(key), int):
            sys.exit(f"release_cache: {path} has no count {key}")
    decks += stats["decks"] + stats["convergence_decks"]
    run += stats["decks"] - stats["cached_decks"] + stats["convergence_decks"] - stats["convergence_cached_decks"]
print(f"release_cache: {len(sys.argv) - 1} cells and corners, {decks} decks, {run} ngspice jobs run")
if decks == 0 or run != 0:
    sys.exit(1)
PY
