#!/usr/bin/env bash
# cold-cache characterisation of every cell at every corner, then a warm re-run
set -euo pipefail
folder=${1:?usage: bench.sh FOLDER}
rm -rf "$folder"
mkdir -p "$folder"

run() {
  local label=$1
  rm -rf "$folder/frag"
  /usr/bin/time -f '%e %U %S' -o "$folder/$label.time" \
    make --no-print-directory frag FRAG_ROOT="$folder/frag" CACHE="$folder/cache" RUN_ROOT="$folder/run" \
    > "$folder/$label.out"
  read -r wall user system < "$folder/$label.time"
  cat "$folder"/frag/*/*.stats.json | awk -v label="$label" -v wall="$wall" -v cpu="$(echo "$user + $system" | bc)" '
    { line = $0; gsub(/[{}"]/, "", line); count = split(line, fields, ",")
      for (i = 1; i <= count; i++) {
        split(fields[i], pair, ":")
        if (pair[1] == "decks") decks += pair[2]
        if (pair[1] == "points") points += pair[2]
        if (pair[1] == "cached_decks") cached += pair[2]
        if (pair[1] == "ngspice_cpu_seconds") ngspice += pair[2] } }
    END { printf "%s: %d decks (%d cached), %d points, wall %.1f s, CPU of the run %.1f s, ngspice CPU %.1f s\n",
          label, decks, cached, points, wall, cpu, ngspice }'
}

run cold
run warm
