# z capacitance of the ebufn_4 twin: corner, a level, direction, windows 1, 10, 100 ns
here=$(cd "$(dirname "$0")" && pwd)
work=${WORK:-$(mktemp -d)}
export OMP_NUM_THREADS=1
for corner in tt ss ff; do
  dir=$work/zcap_$corner
  . "$here/corner.sh" "$dir" "$corner"
  for a in 0 1; do
    for edge in rise fall; do
      if [ $edge = rise ]; then z0=0; z1=1; else z0=1; z1=0; fi
      sed "s|^\.include cells.sp|.include cells.sp\n.param aval=$a z0=$z0 z1=$z1 ramp={slewmid/0.6}|" "$here/zcap.sp" > "$dir/z_a${a}_$edge.sp"
    done
  done
done
for corner in tt ss ff; do
  dir=$work/zcap_$corner
  vdd=$(sed -n 's/.*vdd=\([0-9.]*\).*/\1/p' "$dir/corner.sp")
  for a in 0 1; do
    for edge in rise fall; do
      ( cd "$dir" && taskset -c 6,7 ngspice -b "z_a${a}_$edge.sp" > "z_a${a}_$edge.log" 2>&1 ) &
      [ $(jobs -r | wc -l) -ge 2 ] && wait -n
    done
  done
  wait
  for a in 0 1; do
    for edge in rise fall; do
      awk -v c=$corner -v a=$a -v e=$edge -v v=$vdd '/^q(1|10|100) *=/{q[$1]=-$3/v*1e15; if($3>0) q[$1]=$3/v*1e15}
        END{printf "%s a=%s %s  1ns %.3f  10ns %.3f  100ns %.3f fF\n", c, a, e, q["q1"], q["q10"], q["q100"]}' "$dir/z_a${a}_$edge.log"
    done
  done
done
