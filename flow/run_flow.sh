#!/usr/bin/env bash
# Usage: bash flow/run_flow.sh
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# yosys' abc hangs where TMPDIR is long
export TMPDIR=/tmp
export PROJECT_ROOT=$root

for tool in yosys openroad klayout make iverilog vvp ngspice signoff; do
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

# switching activity: the routed netlist converting in Icarus, then its power at the typical Liberty corner
cd "$root"
results=$work/results/ihp-sg13g2/sar_ctrl/base
reports=$work/reports/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base
kit=${PDK_ROOT:?flow: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
power=$work/power
mkdir -p "$power"
if ! iverilog -g2012 -I benches -s ctrl_activity -o "$power/ctrl_activity.vvp" benches/ctrl_activity.sv "$results/6_final.v" \
        "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$power/compile.log" 2>&1; then
    tail -n 20 "$power/compile.log" >&2
    echo "flow: the routed netlist does not compile in Icarus (build/flow/power/compile.log)" >&2
    exit 1
fi
if ! vvp -n "$power/ctrl_activity.vvp" +conversions=200 +vcd="$power/ctrl_activity.vcd" > "$logs/6_activity.log" 2>&1; then
    tail -n 20 "$logs/6_activity.log" >&2
    echo "flow: the gate-level run failed" >&2
    exit 1
fi

# OpenSTA adds an input pin's default internal-power group to its conditional ones in every state: the figure is
# read with each such default restricted to the states that the conditions leave, and as the Liberty stands
typical=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
python3 -m model.liberty "$typical" "$power/typical_defaults_restricted.lib"
power_reading() {
    if ! env RESULTS="$results" LIBERTY="$1" VCD="$4" SCOPE=ctrl_activity/dut REPORT="$2" ${5:+CLOCK_STOPPED=1} \
            openroad -exit -no_init flow/activity_power.tcl > "$3" 2>&1; then
        tail -n 20 "$3" >&2
        echo "flow: OpenSTA's power analysis failed ($3)" >&2
        exit 1
    fi
}
power_reading "$power/typical_defaults_restricted.lib" "$reports/6_activity_power.rpt" "$logs/6_activity_power.log" \
    "$power/ctrl_activity.vcd"
power_reading "$typical" "$reports/6_activity_power_as_read.rpt" "$logs/6_activity_power_as_read.log" \
    "$power/ctrl_activity.vcd"
echo "flow: wall time $(( $(date +%s) - start )) s"

# standby: the clock stopped low in R after a conversion (model/ctrl_standby.py runs the same state on transistors)
if ! vvp -n "$power/ctrl_activity.vvp" +conversions=1 +standby_ns=10000 +vcd="$power/ctrl_standby.vcd" \
        > "$logs/6_standby.log" 2>&1; then
    tail -n 20 "$logs/6_standby.log" >&2
    echo "flow: the gate-level run into the stopped state failed" >&2
    exit 1
fi
power_reading "$power/typical_defaults_restricted.lib" "$reports/6_standby_power.rpt" "$logs/6_standby_power.log" \
    "$power/ctrl_standby.vcd" stopped
standby=$root/build/ctrl_standby
standby_start=$(date +%s)
if ! signoff sim -j 2 flow/ctrl_standby.toml ctrl_standby --out "$standby" > "$logs/6_standby_spice.log" 2>&1; then
    tail -n 20 "$logs/6_standby_spice.log" >&2
    echo "flow: the stopped state on transistors failed (${logs#"$root"/}/6_standby_spice.log)" >&2
    exit 1
fi
echo "flow: stopped state on transistors, wall time $(( $(date +%s) - standby_start )) s"

python3 -m model.flow_report "$reports" "$logs" "$standby"
