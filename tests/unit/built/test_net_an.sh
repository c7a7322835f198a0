#!/usr/bin/env bash
# the engine's stages of net an into receiver capacitance against the direct runs of tests/cases/receiver/net_an,
# within 10% at tt at 0.224 ns in both states and on both edges; the other slews and corners, and the stages
# into settled pin capacitance, are printed beside
set -euo pipefail
smceff=$1
work=$2
rm -rf "$work"
mkdir -p "$work"
direct=tests/cases/receiver/net_an/direct.csv
[ -s "$direct" ] || { echo "net_an: no $direct" >&2; exit 1; }

declare -A sides=(
  [aoi_switches]="--side u_nand:B=0 --side u_aoi:A1=1 --side u_aoi:A2=0"
  [nand_switches]="--side u_nand:B=1 --side u_aoi:A1=1 --side u_aoi:A2=1"
)
for state in aoi_switches nand_switches settled; do
  echo -n > "$work/$state.csv"
done
for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  spef=build/views/sampledmacro__$corner.spef
  library=build/lib/sm_cells__$corner.lib
  for file in "$spef" "$library"; do
    [ -s "$file" ] || { echo "net_an: no $file; run make ceff first" >&2; exit 1; }
  done
  slews=$(awk -F, -v corner="$corner" '$1 == corner { print "--slew " $4 }' "$direct" | sort -u)
  [ -n "$slews" ] || { echo "net_an: $direct holds no row of $corner" >&2; exit 1; }
  for state in aoi_switches nand_switches settled; do
    if [ "$state" = settled ]; then options="--sink-load settled"; else options=${sides[$state]}; fi
    # shellcheck disable=SC2086
    "$smceff" stages --spef "$spef" --verilog macro/sampledmacro.v --liberty "$library" --corner "$corner" \
      --out "$work/$state.$corner.csv" $slews $options > /dev/null
    # the rows of net an, under one header
    awk -F, -v header="$([ -s "$work/$state.csv" ] && echo 0 || echo 1)" '(NR == 1 && header) || (NR > 1 && $2 == "an")' \
      "$work/$state.$corner.csv" >> "$work/$state.csv"
  done
done

echo "net_an: stages into settled pin capacitance"
src/tools/stage_direct.sh --direct "$direct" --report aoi_switches="$work/settled.csv" nand_switches="$work/settled.csv"
echo "net_an: stages into receiver capacitance"
src/tools/stage_direct.sh --direct "$direct" --bound 0.10 --gate tt_025C_1v80:0.224 \
  aoi_switches="$work/aoi_switches.csv" nand_switches="$work/nand_switches.csv"
