#!/usr/bin/env bash
# Usage: bash flow/run_flow.sh
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# yosys' abc hangs where TMPDIR is long
export TMPDIR=/tmp
export PROJECT_ROOT=$root

for tool in yosys openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no ORFS Makefile under FLOW_HOME" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed (build/flow/flow.log)" >&2
    exit 1
fi
echo "flow: wall time $(( $(date +%s) - start )) s"

cd "$root"
python3 -m model.flow_report "$work/reports/ihp-sg13g2/sar_ctrl/base" "$work/logs/ihp-sg13g2/sar_ctrl/base"
