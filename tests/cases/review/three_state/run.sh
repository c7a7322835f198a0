#!/bin/bash
# review decks for the three-state plan; needs PDK_ROOT, ngspice 45, python3; runs on cores 6 and 7
set -e
here=$(cd "$(dirname "$0")" && pwd)
export WORK=${WORK:-$(mktemp -d)}
export OMP_NUM_THREADS=1
mkdir -p "$WORK"

run() { # folder corner deck
  . "$here/corner.sh" "$WORK/$1" "$2"
  cp "$3" "$WORK/$1/"
  ( cd "$WORK/$1" && /usr/bin/time -f "cpu_s %U" taskset -c 6,7 ngspice -b "$(basename "$3")" > run.log 2>&1 )
  grep "^res\|^load\|^  at\|^edge\|^after\|rise  *=\|slew  *=\|cpu_s\|^Error" "$WORK/$1/run.log" || true
}

echo "model load only, ss"; run parse_ss ss "$here/parse.sp"
echo "z capacitance"; bash "$here/run_zcap.sh"
echo "disable on the kit grid, pull candidates"; bash "$here/run_disable.sh"
echo "a to z fall, tt, index less own z and whole index"; run comb_tt tt "$here/comb.sp"
sed 's/1\.8/1.6/g; s/val=0\.9/val=0.8/g; s/at tt/at ss/; s/foreach load .*/foreach load 0.0107e-15 5.4708e-15 10.9416e-15/; s/foreach slew .*/foreach slew 0.01e-9 0.2236068e-9/' "$here/comb.sp" > "$WORK/comb_ss.sp"
echo "a to z fall, ss"; run comb_ss ss "$WORK/comb_ss.sp"
echo "disable settling at ss"; run settle_ss ss "$here/settle.sp"
echo "buf_8 at ss into 5 pF"; run buf8_ss ss "$here/buf8.sp"
echo "alter between two edges"; mkdir -p "$WORK/alter"; cp "$here/alter.sp" "$WORK/alter/"
( cd "$WORK/alter" && ngspice -b alter.sp 2>&1 | grep "^edge\|^after\|^Error" )
for corner in tt ss ff; do echo "static sag with the pull connected, $corner"; run sag_$corner $corner "$here/sag.sp"; done
