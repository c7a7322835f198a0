# ebufn_4 twin disable delays on the kit grid for each pull candidate, then medians against the kit
here=$(cd "$(dirname "$0")" && pwd)
work=${WORK:-$(mktemp -d)}
pulls=${PULLS:-100,300,1000,3000,10000,30000,100000}
export OMP_NUM_THREADS=1
core=6
for corner in ${CORNERS:-tt ss ff}; do
  dir=$work/disable_$corner
  . "$here/corner.sh" "$dir" "$corner"
  grid=$(python3 "$here/kit.py" $corner)
  slews=$(echo "$grid" | sed -n 1p); loads=$(echo "$grid" | sed -n 2p)
  python3 "$here/disable.py" $corner $pulls "$slews" "$loads" > "$dir/disable.sp"
  ( cd "$dir" && /usr/bin/time -f "cpu_s %U" taskset -c $core ngspice -b disable.sp > disable.log 2>&1 ) &
  core=$((13 - core))
  [ $(jobs -r | wc -l) -ge 2 ] && wait -n
done
wait
for corner in ${CORNERS:-tt ss ff}; do
  grep "^res\|cpu_s" "$work/disable_$corner/disable.log" > "$work/disable_$corner.res"
  python3 "$here/median.py" $corner "$work/disable_$corner.res"
done
