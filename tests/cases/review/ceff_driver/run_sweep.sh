set -e
for c in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  for mode in "ceff 0.0002" "total 0.0002" "ceff 0.001" "ceff 0.005" "ceff 0.02"; do
    set -- $mode
    ./nl2 inputs/tab_$c.txt sweep_$c.net $1 $2 > sw_${c}_$1_$2.txt &
    [ $(jobs -r | wc -l) -ge 2 ] && wait -n
  done
done
wait
