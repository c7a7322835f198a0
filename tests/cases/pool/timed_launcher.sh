#!/bin/sh
# stand-in launcher that notes start and stop times in the run folder
echo "start $(date +%s%N) $OMP_NUM_THREADS" >> launcher.times
sleep 0.2
"$@"
status=$?
echo "stop $(date +%s%N)" >> launcher.times
exit $status
