#!/usr/bin/env bash
# the shielded route from the sizing sweep's summaries of every corner: among the candidates within 9% at every
# point of every corner, the one with the largest least separation, which must exceed 20%
set -euo pipefail
[ $# -ge 1 ] || { echo "sizing_choice: no summary files" >&2; exit 1; }
for file in "$@"; do
  [ -s "$file" ] || { echo "sizing_choice: $file is missing or empty" >&2; exit 1; }
done
awk '
  function fail(message) { print "sizing_choice: " message > "/dev/stderr"; failed = 1; exit 1 }
  FNR == 1 { files++ }
  /^sweep: [^ ]+ candidate / && / points, / {
    if (!match($0, /^sweep: [^ ]+ candidate [0-9.]+ kOhm [0-9.]+ fF: [0-9]+ points, /)) fail(FILENAME ": garbled line: " $0)
    corner = $2; name = $4 " kOhm " $6 " fF"
    if (!match($0, /least separation -?[0-9.]+%/)) fail(FILENAME ": no separation in: " $0)
    separation = substr($0, RSTART + 17, RLENGTH - 18) + 0
    within = ($0 ~ /, within 9%$/) ? 1 : ($0 ~ /, past 9%$/) ? 0 : -1
    if (within < 0) fail(FILENAME ": no verdict in: " $0)
    if ((corner, name) in seen) fail(FILENAME ": candidate " name " twice at " corner)
    seen[corner, name] = 1
    corners[corner] = 1; candidates[name] = 1
    if (!(name in least) || separation < least[name]) { least[name] = separation; where[name] = corner }
    if (!within) past[name] = 1
  }
  END {
    if (failed) exit 1
    count = 0; for (c in corners) count++
    if (count != files) fail(files " files name " count " corners")
    for (name in candidates) for (c in corners) if (!((c, name) in seen)) fail("candidate " name " has no line at " c)
    best = ""
    for (name in candidates) {
      if (name in past) { print "sizing_choice: left out " name ", past 9% at some point"; continue }
      if (best == "" || least[name] > least[best]) best = name
    }
    if (best == "") fail("no candidate stays within 9% at every corner")
    if (!(least[best] > 20)) fail("candidate " best " has the largest least separation, " least[best] "% at " where[best] ", not above 20%")
    print "sizing_choice: " best ", within 9% at every point of " count " corners, least separation " least[best] "% at " where[best]
  }' "$@"
