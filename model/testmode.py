"""Test-mode offset: the production tester's search, run on the whole core, against the direct comparator bench.

Two decks draw one mismatch sample (signoff's header carries the seed):
  core deck    sar_core (sar_comp its first instance) + sar_ctrl through d_cosim, TEST held high. Once test mode
               is on, each DC input level gives a decision on TOUT. A bisection in one transient: -25 and +25 mV,
               then ten halvings of the bracket to 0.049 mV, each level held two periods; the offset extractor
               reads the stream of levels and decisions.
  direct deck  the comp_offset bench (sar_comp its first instance), its bisection to 0.05 mV.
Each deck prints the threshold-voltage draw of every device of the comparator's input pair; the bench fails if
they differ, since the two offsets would then be of two different comparators. The pair is found in the sign-off
netlist by its connections, so that a flat extraction, whose devices are renumbered, serves as the schematic does.
    offset_diff_mv = |offset_testmode_mv - offset_direct_mv|

With --sweep START:STOP:STEP, or TESTMODE_SWEEP set so (as `make testmode VIN=-20m:20m:1m` does), it runs one staircase over that range instead
of the search and prints the offset at its transition.
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import BRANCH_NETS, COMPARATOR, INPUT_PORTS
from .netlist import NetlistError, find_net, flatten, read
from .offset import ExtractError, transition
from .spice import VALUE, BenchError, plain_deck, run_deck, values

ROOT = Path(__file__).resolve().parent.parent
PERIOD_S = 1 / 2.4e6
LEAD_PERIODS = 15          # reset (3) and the first, normal conversion (12): test mode starts at the second R
SEARCH_END_MV = 25.0       # the search's ends, as in the direct deck
SEARCH_STEPS = 10          # halvings of the 50 mV bracket: 0.049 mV
MAX_PERIODS = 100          # full-core periods a deck may take


def parse_range(text):
    """'-20m:20m:1m' (volts, SPICE suffixes allowed) -> (start_mV, stop_mV, step_mV)."""
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError(f"a range is START:STOP:STEP, got {text!r}")
    scale = {"m": 1e-3, "u": 1e-6, "": 1.0}
    values = []
    for part in parts:
        match = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:e[-+]?\d+)?)\s*(m|u|)\s*(?:v)?\s*", part, re.I)
        if not match:
            raise ValueError(f"not a voltage: {part!r}")
        values.append(float(match[1]) * scale[match[2].lower()] * 1e3)
    start, stop, step = values
    if step <= 0 or stop <= start:
        raise ValueError(f"a range needs START < STOP and STEP > 0, got {text!r}")
    return start, stop, step


def staircase(start_mv, stop_mv, step_mv):
    count = int(round((stop_mv - start_mv) / step_mv)) + 1
    return start_mv + step_mv * np.arange(count)


def stimulus_pwl(levels_mv, sign, vcm_name="vcm"):
    """PWL points of one input (sign +1 for VINP, -1 for VINN): VCM +- level/2, each level from the start of its
    test-mode period (10 ns after the falling edge, 5 ns edges); the first level is held through the lead-in."""
    points = [("0", f"{{{vcm_name}{sign * levels_mv[0] / 2e3:+.8f}}}")]
    for p, level in enumerate(levels_mv):
        if p == 0:
            continue
        t = (LEAD_PERIODS + p) * PERIOD_S + 10e-9
        previous = f"{{{vcm_name}{sign * levels_mv[p - 1] / 2e3:+.8f}}}"
        points += [(f"{t:.10g}", previous), (f"{t + 5e-9:.10g}", f"{{{vcm_name}{sign * level / 2e3:+.8f}}}")]
    return " ".join(f"{t} {v}" for t, v in points)


def read_times(levels_mv):
    """When TOUT shows the decision on each level: half a period after the falling edge that captured it."""
    return [(LEAD_PERIODS + p + 1.5) * PERIOD_S for p in range(len(levels_mv))]


def controller():
    """benches/ctrl_cosim.inc with the project's root written in, since ngspice expands no $ROOT."""
    path = ROOT / "benches" / "ctrl_cosim.inc"
    text = path.read_text()
    if "$ROOT" not in text:
        raise BenchError(f"{path} names no $ROOT/build/rtl/sar_ctrl.vvp")
    image = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make rtl")
    return text.replace("$ROOT", str(ROOT))


def input_pair(netlist):
    """Instance paths inside sar_comp of its input devices: each sg13_lv_nmos, at any depth, whose gate is INP or
    INN and one of whose diffusions is a VCDC branch node (an extraction may list drain and source either way).
    INP's devices come first; each side needs one or more."""
    library = read(netlist)
    leaves = flatten(library, COMPARATOR)
    ports = library[COMPARATOR].ports
    branches = [find_net(leaves, path) for path in BRANCH_NETS]
    if None in branches:
        raise NetlistError(f"{COMPARATOR} has no branch node {BRANCH_NETS[branches.index(None)]}")
    found = []
    for port in INPUT_PORTS:
        if port not in ports:
            raise NetlistError(f"{COMPARATOR} has no port {port}")
        side = [leaf.path for leaf in leaves
                if leaf.model == "sg13_lv_nmos" and len(leaf.nodes) == 4 and leaf.nodes[1] == port
                and {leaf.nodes[0], leaf.nodes[2]} & set(branches)]
        if not side:
            raise NetlistError(f"no sg13_lv_nmos of {COMPARATOR} has its gate on {port} and a diffusion on a branch node")
        found += side
    return found


def draw_probe(instance, device):
    return f"@n.{instance}.{device}.nsg13_lv_nmos[delvto]"


def step_control():
    """A source on a resistor alone with an edge every nanosecond through the first 40 ns after each rise of CLK, as
    in the convert deck: a Newton step that failed over a longer step of a comparator decision left a NaN that every
    shorter retry started from, and the run stopped on 'timestep too small'."""
    edges = " ".join(f"{PERIOD_S / 2 + k * 1e-9:.10g} {k % 2}" for k in range(41))
    return f"vstep stepmark 0 pwl(0 0 {edges} {PERIOD_S:.10g} 0) r=0\nrstep stepmark 0 1k"


def core_circuit(header, netlist, inputs):
    """The whole core in test mode, its controller through d_cosim, with the two input sources given."""
    return f"""* sar_adc test mode, TEST high
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/sar_core.sp"
xcore vinp vinn vref vcm rst smp ckc up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdda 0 sar_core
{controller()}
xload cmpb cmp vddd 0 sg13g2_buf_1
vdda vdda 0 pwl(0 0 100n {{vdd}})
vddd vddd 0 pwl(0 0 100n {{vdd}})
vref vref 0 pwl(0 0 100n {{vref}})
vcm vcm 0 pwl(0 0 100n {{vcm}})
{inputs}
rinp inp_src vinp 10k
rinn inn_src vinn 10k
vclk clk_src 0 pulse(0 {{vdd}} {PERIOD_S / 2:.10g} 5n 5n {PERIOD_S / 2 - 5e-9:.10g} {PERIOD_S:.10g})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {1.25 * PERIOD_S:.10g} 0 {1.25 * PERIOD_S + 5e-9:.10g} {{vdd}})
rrstn rstn_src rst_n 50
vtest test_src 0 {{vdd}}
rtest test_src test 50
{step_control()}
"""


def core_deck(levels_mv, header, netlist, pair, max_periods=MAX_PERIODS):
    """The core deck of one staircase, one DC level a period. The tester's full sweep (max_periods=None) may run
    past the search's budget of MAX_PERIODS."""
    periods = LEAD_PERIODS + len(levels_mv) + 2
    if max_periods is not None and periods > max_periods:
        raise ValueError(f"{len(levels_mv)} steps, {LEAD_PERIODS} lead-in and 2 closing periods exceed {max_periods} periods")
    reads = "\n".join(
        f"meas tran tout_{p} find v(tout) at={t:.10g}\necho \"decision_{p} = $&tout_{p}\"" for p, t in enumerate(read_times(levels_mv)))
    draws = "\n".join(f"print {draw_probe('xcore.xcomp', device)}" for device in pair)
    inputs = (f"vinp_src inp_src 0 pwl({stimulus_pwl(levels_mv, +1)})\n"
              f"vinn_src inn_src 0 pwl({stimulus_pwl(levels_mv, -1)})")
    return f"""{core_circuit(header, netlist, inputs)}.tran 5n {periods * PERIOD_S:.10g} 0 50n
.control
save v(tout) v(ckc) v(vdda)
run
{draws}
{reads}
.endc
.end
"""


def search_deck(header, netlist, pair):
    """The search in one transient: the ends -SEARCH_END_MV and +SEARCH_END_MV, then SEARCH_STEPS halvings of the
    bracket. Each level is held for two periods, since its decision shows on TOUT 1.5 periods after it is set;
    the run stops 10 ns after a falling edge, the DC input sources are altered, and the run resumes, so the
    sample's mismatch and the converter's state carry on. The input steps through the 10 kOhm resistors."""
    steps = 2 + SEARCH_STEPS
    periods = LEAD_PERIODS + 2 * steps + 1
    if periods > MAX_PERIODS:
        raise ValueError(f"{steps} levels of two periods and {LEAD_PERIODS} lead-in exceed {MAX_PERIODS} periods")
    draws = "\n".join(f"print {draw_probe('xcore.xcomp', device)}" for device in pair)
    start = LEAD_PERIODS * PERIOD_S + 10e-9
    inputs = "vinp_src inp_src 0 dc {vcm}\nvinn_src inn_src 0 dc {vcm}\n.csparam vcm_v = {vcm}\n.csparam vdd_v = {vdd}"
    return f"""{core_circuit(header, netlist, inputs)}.tran 5n {periods * PERIOD_S:.10g} 0 50n
.control
save v(tout) v(ckc) v(vdda)
set lo = {-SEARCH_END_MV}
set hi = {SEARCH_END_MV}
stop when time > {start:.10g}
run
{draws}
let k = 0
while k < {steps}
  let level = ($lo + $hi)/2
  if k = 0
    let level = {-SEARCH_END_MV}
  end
  if k = 1
    let level = {SEARCH_END_MV}
  end
  let vp = vcm_v + level*0.5e-3
  let vn = vcm_v - level*0.5e-3
  alter vinp_src = $&vp
  alter vinn_src = $&vn
  let tnext = {start:.10g} + (2*k + 2)*{PERIOD_S:.10g}
  set tn = "$&tnext"
  delete all
  stop when time > $tn
  resume
  let tread = {LEAD_PERIODS * PERIOD_S:.10g} + (2*k + 1.5)*{PERIOD_S:.10g}
  let d = -99
  meas tran d find v(tout) at=$&tread
  echo "level_$&k = $&level"
  echo "decision_$&k = $&d"
  if k > 1
    if d > vdd_v/2
      set hi = "$&level"
    else
      set lo = "$&level"
    end
  end
  let k = k + 1
end
.endc
.end
"""


def direct_deck(header, netlist, pair):
    """The comp_offset bench with signoff's header and cells, and the draws of the input pair printed."""
    body = plain_deck("benches/comp_offset.sp", header, netlist, "sar_adc direct comparator offset")
    instance = re.search(r"(?im)^(x\S+)\s.*\bsar_comp\s*$", body)
    if not instance:
        raise BenchError("benches/comp_offset.sp instantiates no sar_comp")
    draws = "\n".join(f"print {draw_probe(instance[1].lower(), device)}" for device in pair)
    return re.sub(r"(?im)^\.endc\b", draws + "\n.endc", body, count=1)


def decisions(log, count):
    values = {key.lower(): value for key, value in VALUE.findall(log)}
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    found = []
    for p in range(count):
        raw = values.get(f"decision_{p}")
        if raw is None:
            raise BenchError(f"the core deck printed no decision_{p}")
        level = float(raw)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"TOUT at step {p} is {level:.3f} V, no logic level")
        found.append(int(level > vdd / 2))
    return found


def draws(log, count):
    """The printed delvto draws, in order."""
    found = [float(value) for key, value in VALUE.findall(log) if key.lower().endswith("[delvto]")]
    if len(found) != count:
        raise BenchError(f"expected {count} device draws, read {len(found)}")
    return found


def direct_offset(log):
    values = {key.lower(): value for key, value in VALUE.findall(log)}
    if "offset_mv" not in values:
        raise BenchError("the direct deck printed no offset_mv")
    return float(values["offset_mv"])


@dataclasses.dataclass
class Stream:
    levels: list
    decisions: list


def levels(log, count):
    """The search's levels in mV, in order."""
    found = values(log)
    missing = [k for k in range(count) if f"level_{k}" not in found]
    if missing:
        raise BenchError(f"the search deck printed no level_{missing[0]}")
    return [found[f"level_{k}"] for k in range(count)]


def search(header, netlist, pair, folder):
    log = run_deck(search_deck(header, netlist, pair), "core_search", folder)
    count = 2 + SEARCH_STEPS
    stream = Stream(levels(log, count), decisions(log, count))
    if stream.decisions[:2] != [0, 1]:
        raise BenchError(f"TOUT is not 0 at {-SEARCH_END_MV} mV and 1 at {SEARCH_END_MV} mV: the offset lies outside the search")
    return stream, draws(log, len(pair))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", help="START:STOP:STEP in volts (e.g. -20m:20m:1m): one staircase, no search")
    args = parser.parse_args(argv)
    sweep = args.sweep or os.environ.get("TESTMODE_SWEEP")   # make testmode passes the range here
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: testmode: {missing.args[0]} is not set (run it as a signoff bench)", file=sys.stderr)
        return 2
    try:
        pair = input_pair(netlist)
        for device in pair:
            print(f"# input device of {COMPARATOR}: {device}")
        if sweep:
            levels = list(staircase(*parse_range(sweep)))
            log = run_deck(core_deck(levels, header, netlist, pair, max_periods=None), "core_sweep", folder)
            stream = Stream(levels, decisions(log, len(levels)))
            (folder / "sweep.txt").write_text("".join(f"{v:+.4f} {d}\n" for v, d in zip(stream.levels, stream.decisions)))
            found = transition(stream.levels, stream.decisions)
            for v, d in zip(stream.levels, stream.decisions):
                print(f"# vin {v:+9.4f} mV  tout {d}")
            print(f"offset_sweep_mv = {found.offset:.4f}")
            return 0
        stream, drawn_core = search(header, netlist, pair, folder)
        found = transition(stream.levels, stream.decisions)
        direct_log = run_deck(direct_deck(header, netlist, pair), "direct", folder)
        drawn_direct = draws(direct_log, len(pair))
        for device, a, b in zip(pair, drawn_core, drawn_direct):
            print(f"# draw of {COMPARATOR} {device} delvto: core deck {a:+.6e} V, direct deck {b:+.6e} V")
        if not np.allclose(drawn_core, drawn_direct, rtol=1e-9, atol=0):
            print("error: testmode: the core and direct decks drew different comparator mismatch", file=sys.stderr)
            return 3
        direct = direct_offset(direct_log)
    except (BenchError, ExtractError, NetlistError, ValueError) as error:
        print(f"error: testmode: {error}", file=sys.stderr)
        return 2
    print(f"offset_testmode_mv = {found.offset:.4f}")
    print(f"offset_direct_mv = {direct:.4f}")
    print(f"offset_diff_mv = {abs(found.offset - direct):.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
