#!/bin/sh
# Runs the compiled logic bench and passes its figures on. Fails (exit 1) when the simulation
# cannot run, stops early, or does not print both figures; a failure count above 0 is a figure,
# not an exit code.
# Usage: sh benches/logic_bench.sh VVP build/rtl/logic_bench.vvp
set -u
vvp_cmd=$1
image=$2
log=build/rtl/logic_bench.log
if [ ! -s "$image" ]; then
    echo "logic_bench: compiled bench $image is missing" >&2
    exit 1
fi
mkdir -p build/rtl
"$vvp_cmd" -n "$image" > "$log" 2>&1
rc=$?
cat "$log"
if [ $rc -ne 0 ]; then
    echo "logic_bench: simulation exited with $rc" >&2
    exit 1
fi
for fig in failures codes_checked; do
    if [ "$(grep -c "^$fig = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
        echo "logic_bench: the run did not print '$fig' once" >&2
        exit 1
    fi
done
exit 0
