#!/usr/bin/env bash
# cold-cache characterisation of every cell at every corner, a warm re-run, one side state of
# each twin, and a projection of the macro
set -euo pipefail
folder=${1:?usage: bench.sh FOLDER}
smchar=build/cmake/bin/smchar
rm -rf "$folder"
mkdir -p "$folder"

# flat JSON records, one a line, as key=value words
records() {
  sed -e 's/[{}"]//g' -e 's/,/ /g' -e 's/:/=/g' "$@"
}

run() {
  local label=$1
  rm -rf "$folder/frag"
  /usr/bin/time -f '%e %U %S' -o "$folder/$label.time" \
    make --no-print-directory frag FRAG_ROOT="$folder/frag" CACHE="$folder/cache" RUN_ROOT="$folder/run" \
    > "$folder/$label.out"
  read -r wall user system < "$folder/$label.time"
  records "$folder"/frag/*/*.stats.json > "$folder/$label.records"
  awk -v label="$label" -v wall="$wall" -v cpu="$(echo "$user + $system" | bc)" '
    { for (i = 1; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
      decks += value["decks"]; cached += value["cached_decks"]; points += value["points"]
      states += value["side_states"]; steps += value["steps"]; ngspice += value["ngspice_cpu_seconds"]
      reference += value["convergence_cpu_seconds"] }
    END {
      printf "%s: %d decks (%d cached), %d points, %d side states, wall %.1f s, CPU of the run %.1f s, ngspice CPU %.1f s",
        label, decks, cached, points, states, wall, cpu, ngspice
      if (ngspice > 0)
        printf " (%.1f s a side state, %.4f s a point, %.2f s a deck, %.4f ms a step)",
          ngspice / states, ngspice / points, ngspice / decks, 1000 * ngspice / steps
      printf "; convergence reference %.1f s\n", reference }' "$folder/$label.records"
}

run cold
run warm

echo
echo "cold run, by cell and corner"
awk '
  BEGIN { printf "%-28s %-14s %6s %5s %6s %9s %10s %9s %8s %8s %9s\n", "cell", "corner", "states", "decks",
          "points", "steps", "ngspice s", "s/state", "s/point", "s/deck", "ms/step" }
  { for (i = 1; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
    printf "%-28s %-14s %6d %5d %6d %9d %10.1f %9.1f %8.4f %8.2f %9.4f\n", value["cell"], value["corner"],
      value["side_states"], value["decks"], value["points"], value["steps"], value["ngspice_cpu_seconds"],
      value["ngspice_cpu_seconds"] / value["side_states"], value["ngspice_cpu_seconds"] / value["points"],
      value["ngspice_cpu_seconds"] / value["decks"], 1000 * value["ngspice_cpu_seconds"] / value["steps"] }
' "$folder/cold.records"

# one side state of each twin on its kit grid and the grid's centres at ss; ebufn_4 is timed as a
# plain output, because sample takes no three-state output
probe_corner=ss_100C_1v60
library=tests/cases/bench/plain_ebufn_4.toml
"$smchar" conventions --corner "$probe_corner" --library "$library" --out "$folder/probe/plain.json" > /dev/null
probe() {
  local cell=$1 pin=$2 output=$3 state=$4 library=$5 conventions=$6
  "$smchar" sample --corner "$probe_corner" --cell "$cell" --conventions "$conventions" --library "$library" \
    --pin "$pin" --output "$output" --state "$state" --cache "$folder/probe/cache" --run-root "$folder/probe/run" \
    | grep '^sample:' | tee -a "$folder/probe.out"
}
echo
echo "one side state at $probe_corner on the kit grid and its centres"
: > "$folder/probe.out"
built=build/conventions/$probe_corner.json
probe sky130_fd_sc_hd__inv_2 A Y "" cells/library.toml "$built"
probe sky130_fd_sc_hd__nand2_1 B Y "A=1" cells/library.toml "$built"
probe sky130_fd_sc_hd__a21oi_1 A1 Y "A2=1 B1=0" cells/library.toml "$built"
probe sky130_fd_sc_hd__mux2_1 A0 X "A1=0 S=0" cells/library.toml "$built"
probe sky130_fd_sc_hd__buf_8 A X "" cells/library.toml "$built"
probe sky130_fd_sc_hd__ebufn_4 A Z "TE_B=0" "$library" "$folder/probe/plain.json"

# projection: the twelve cells as measured, and the macro as ten side states of the cells' points a
# side state at each corner, a point costing the sum of its six cells' probe points scaled by the
# ratio of a refined point of the inverters and NANDs at that corner to their probe point
echo
awk -v probe_corner="$probe_corner" '
  FNR == NR {
    for (i = 1; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
    corner = value["corner"]; if (!(corner in corners)) count_corners++; corners[corner] = 1
    points[corner] += value["points"]; states[corner] += value["side_states"]
    cpu[corner] += value["ngspice_cpu_seconds"]
    if (value["cell"] ~ /(inv_2|nand2_1)$/) {
      first_points[corner] += value["points"]; first_cpu[corner] += value["ngspice_cpu_seconds"] }
    built_cpu += value["ngspice_cpu_seconds"]
    next }
  /^sample:/ {
    cell = $2; sub(/^sky130_fd_sc_hd__/, "", cell)
    for (i = 1; i <= NF; i++) {
      if ($(i + 1) == "points,") probe_points[cell] = $i
      if ($(i + 1) == "steps,") probe_steps[cell] = $i
      if ($i == "ngspice") probe_cpu[cell] = $(i + 1) }
    per_point[cell] = probe_cpu[cell] / probe_points[cell]
    printf "probe %-8s %6.4f s a point, %6.1f steps a point, %.4f ms a step\n", cell, per_point[cell],
      probe_steps[cell] / probe_points[cell], 1000 * probe_cpu[cell] / probe_steps[cell] }
  END {
    split("inv_2 1 nand2_1 2 a21oi_1 5 mux2_1 6 buf_8 1 ebufn_4 3", list, " ")
    probe_first = (per_point["inv_2"] + per_point["nand2_1"]) / 2
    for (corner in corners) {
      scale = (first_cpu[corner] / first_points[corner]) / probe_first
      per_state = points[corner] / states[corner]
      macro = 0
      for (k = 1; k <= 12; k += 2) macro += per_point[list[k]] * scale
      total[corner] = cpu[corner]
      macro_total[corner] = 10 * per_state * macro
      printf "%s: %.0f points a side state, %.3f of a probe point a refined point: twelve cells %.0f s, macro %.0f s\n",
        corner, per_state, scale, total[corner], macro_total[corner]
      cells_sum += total[corner]; macro_sum += macro_total[corner] }
    printf "ngspice CPU at %d corners: twelve cells %.0f s measured, macro %.0f s projected, together %.0f s against 5400 s\n",
      count_corners, cells_sum, macro_sum, cells_sum + macro_sum }
' "$folder/cold.records" "$folder/probe.out"
