#!/bin/sh
# Usage: sh benches/logic_reset.sh VVP IMAGE LOG
# The figure is passed on only from a run that exited cleanly and printed it once; any other run
# exits 1 without it.
set -u
vvp_cmd=$1
image=$2
log=$3
if [ ! -s "$image" ]; then
    echo "logic_reset: compiled bench $image is missing" >&2
    exit 1
fi
mkdir -p "$(dirname "$log")"
"$vvp_cmd" -n "$image" > "$log" 2>&1
rc=$?
grep -v '^unknown_outputs' "$log"
if [ $rc -ne 0 ]; then
    echo "logic_reset: simulation exited with $rc" >&2
    exit 1
fi
if grep -q -E '^(FATAL|ERROR)|\$fatal|\$stop' "$log"; then
    echo "logic_reset: the simulation stopped early" >&2
    exit 1
fi
if [ "$(grep -c '^unknown_outputs' "$log")" -ne 1 ] ||
   [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log")" -ne 1 ]; then
    echo "logic_reset: the run did not print 'unknown_outputs' once as a count" >&2
    exit 1
fi
grep '^unknown_outputs = ' "$log"
