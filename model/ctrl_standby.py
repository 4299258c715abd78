"""The routed controller's standby power on transistors: its clock stopped low in R after a conversion.

python3 -m model.ctrl_standby runs as the command bench ctrl_standby of flow/ctrl_standby.toml, after the flow. The
gate-level bench benches/ctrl_activity.sv runs the routed netlist from reset through CONVERSIONS conversions and
stops the clock low at the falling edge that starts R, and writes its inputs' changes and its outputs' levels in
that state. ngspice replays those changes on the routed netlist typed out on the kit's cells (model.routed), each
input through the constraints' driving cell and each output loaded as they load it, holds the stopped state for
HOLD_NS, and takes the mean current of each power group's supply over the second half of the hold. Every output
must stand at its gate-level level there, so the transistors hold the stopped state that the Liberty reading of
the flow bench holds. The kit's schematic cells serve: leakage needs no wiring of the cells' layouts.

Prints each figure as 'name = number' and exits 1 when a simulation fails or a reading can't be made.
"""

import re
import sys

from . import ctrl_energy, routed
from .ctrl_energy import INPUTS, RESULTS, run
from .spice import BenchError, Deck, corner_parameter, figure, signoff_environment, values

CONFIG = "flow/ctrl_standby.toml"
CONVERSIONS = 1
WINDOW_NS = 10000           # the gate-level record of the stopped state, as the flow bench reads it
HOLD_NS = 10000             # the transistors' hold of the stopped state after the clock's last edge
STOPPED = {"clk": "0", "rst_n": "1", "test": "0"}


def gate_level(folder):
    """The routed netlist in Icarus into the stopped state: (stimulus text, figures of its log)."""
    image = ctrl_energy.compile_activity(folder)
    stimulus = folder / "ctrl_standby.stimulus"
    log = run(["vvp", "-n", str(image), f"+conversions={CONVERSIONS}", f"+standby_ns={WINDOW_NS}",
               f"+vcd={folder / 'ctrl_standby.vcd'}", f"+stimulus={stimulus}"], folder / "ctrl_standby.log", folder)
    found = values(log)
    for name in ("standby_start_ns", "standby_end_ns", "standby_code", "conversions", "failures"):
        figure(found, name, "gate-level")
    if found["failures"] != 0 or found["conversions"] != CONVERSIONS:
        raise BenchError(f"the gate-level run converted {found['conversions']:.0f} of {CONVERSIONS} with "
                         f"{found['failures']:.0f} failures; see {folder / 'ctrl_standby.log'}")
    return stimulus.read_text(), found


def clock_stop_ns(stimulus_text):
    """The time of the stimulus's last change, which must leave the inputs as the stopped state has them."""
    lines = [line.split() for line in stimulus_text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the stimulus holds no line")
    last = lines[-1]
    if len(last) != 1 + len(INPUTS):
        raise BenchError(f"unread last line in the stimulus: {' '.join(last)!r}")
    levels = dict(zip(INPUTS, last[1:]))
    wrong = [f"{name}={levels[name]}" for name, level in STOPPED.items() if levels[name] != level]
    if wrong:
        raise BenchError(f"the stimulus ends with {', '.join(wrong)}, not in the stopped state "
                         f"({', '.join(f'{n}={v}' for n, v in STOPPED.items())})")
    try:
        return float(last[0])
    except ValueError:
        raise BenchError(f"unread time in the stimulus: {last[0]!r}") from None


def level_name(bit):
    """The gate-level log's name of an output bit's level: dout[3] -> level_dout_3."""
    return "level_" + re.sub(r"\[(\d+)\]", r"_\1", bit)


def transistor_deck(header, cells, design, ports, pwl, stop_ns, vdd):
    outputs = [bit for bit, direction in design.ports if direction == "output"]
    start, end = stop_ns + HOLD_NS / 2, stop_ns + HOLD_NS
    lines = ctrl_energy.harness(f"ctrl_standby: the routed controller on the kit's cells, clock stopped after "
                                f"conversion {CONVERSIONS}", header, cells, design, pwl,
                                "* supplies on from the start, under reset", f"{vdd}")
    saved = [f"i(v{group})" for group in routed.GROUPS] + [f"v({routed.spice_node(bit)})" for bit in outputs]
    lines += ["", "xdut " + " ".join(ports[:-1]) + " 0 sar_ctrl_routed", "",
              ".save " + " ".join(saved), f".tran 0.1n {end:.3f}n 0 200n"]
    for group in routed.GROUPS:
        lines.append(f".meas tran idd_{group} avg i(v{group}) from={start:.3f}n to={end:.3f}n")
    for bit in outputs:
        lines.append(f".meas tran {level_name(bit)} find v({routed.spice_node(bit)}) at={end:.3f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_state(found, gate, design, vdd):
    """Each output at the hold's end against its gate-level level; a level between 10 % and 90 % fails."""
    for bit, direction in design.ports:
        if direction != "output":
            continue
        name = level_name(bit)
        expected = figure(gate, name, "gate-level")
        level = figure(found, name, "standby") / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"{bit} stands at {level * vdd:.3f} V at the end of the hold")
        if int(level > 0.5) != expected:
            raise BenchError(f"{bit} is {int(level > 0.5)} on the transistors, {expected:.0f} at gate level: "
                             f"the transistors do not hold the stopped state")


def standby_power_nw(found, vdd):
    """{group: nW} from the mean current of each group's supply, which ngspice gives negative for a supply that
    delivers; a total that the supplies do not deliver fails."""
    powers = {group: -vdd * figure(found, f"idd_{group}", "standby") * 1e9 for group in routed.GROUPS}
    if sum(powers.values()) <= 0:
        raise BenchError(f"the supplies deliver no current in the stopped state: {powers}")
    return powers


def main():
    header, cells, folder = signoff_environment()
    vdd = corner_parameter("vdd")
    for path in ("6_final.v", "6_final.spef"):
        if not (RESULTS / path).is_file():
            raise BenchError(f"{RESULTS / path} is missing: run the flow first (make flow)")

    stimulus, gate = gate_level(folder)
    stop_ns = clock_stop_ns(stimulus)
    if stop_ns > gate["standby_start_ns"]:
        raise BenchError(f"an input changes at {stop_ns:.3f} ns, after the stopped state's record starts")
    design, ports, wire_f = ctrl_energy.netlist(folder, cells, CONFIG)
    pwl = ctrl_energy.waveforms(stimulus, vdd)
    deck = Deck(transistor_deck(header, cells, design, ports, pwl, stop_ns, vdd), "standby", folder)
    found = values(deck.result())
    check_state(found, gate, design, vdd)
    powers = standby_power_nw(found, vdd)
    total = sum(powers.values())

    print(f"# {len(design.instances)} cells, {wire_f * 1e15:.1f} fF of wiring; clock stopped low at {stop_ns:.1f} ns, "
          f"the end of conversion {CONVERSIONS} (code {gate['standby_code']:.0f}, every output at its gate-level "
          f"level); mean over {stop_ns + HOLD_NS / 2:.1f} to {stop_ns + HOLD_NS:.1f} ns")
    print(f"standby_nw = {total:.3f}")
    print(f"standby_na = {total / vdd:.3f}")
    for group in routed.GROUPS:
        print(f"standby_{group}_nw = {powers[group]:.3f}")
    print(f"standby_code = {gate['standby_code']:.0f}")
    print(f"standby_conversions = {CONVERSIONS}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, routed.RoutedError) as error:
        print(f"ctrl_standby: {error}", file=sys.stderr)
        sys.exit(1)
