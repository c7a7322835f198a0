#!/bin/sh
# stand-in for a batch launcher: note the run in the run folder, then become the command
echo "ran $*" >> launcher.ran
exec "$@"
