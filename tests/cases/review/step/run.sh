#!/bin/sh
# edge-run step rule against finer runs; two ngspice processes at a time
set -e
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT}"
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT

lane() {
    name=$1
    shift
    mkdir -p "$run/$name"
    cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$run/$name/.spiceinit"
    for set in "$@"; do
        STEP_RUN="$run/$name" python3 "$here/step.py" $set
    done > "$run/$name.txt" 2>&1
}

# option carry, refinement passes
lane carry carry passes
# a21oi point, slow ramps, settling runs
lane one a21oi a21oi_scan kit_slow own_slow settle &
# fast ramps into heavy loads, crossover, cost
lane two kit_fast own_fast kit_middle own_middle "cost buf_8 a21oi_1 inv_2" &
wait
cat "$run/carry.txt" "$run/one.txt" "$run/two.txt"
