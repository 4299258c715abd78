"""The routed controller's supply energy a conversion on transistors against OpenSTA's reading of the same stimulus.

python3 -m model.ctrl_energy runs as the command bench ctrl_energy of flow/ctrl_energy.toml, after the flow. The
gate-level bench benches/ctrl_activity.sv runs the routed netlist over a few conversions and writes their VCD and
its inputs' changes. ngspice then runs the routed netlist typed out on the kit's cells (model.routed) from those
changes, each input through the constraints' driving cell and each output loaded as they load it, and integrates
the current of each power group's supply over the VCD's window. OpenSTA reads the VCD into the routed design at the
typical Liberty corner, once as the Liberty stands and once with the default internal-power group of each input pin
that also has conditional ones restricted to the states that they leave (model.liberty). A single flop's clock-pin
energy is measured beside, at one of the Liberty's slews, against the file's groups.

Prints each figure as 'name = number' and exits 1 when a simulation fails or a reading can't be made.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import flow_report, liberty, routed
from .netlist import parse
from .spice import BenchError, Deck, corner_parameter, figure, signoff_environment, values

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/sar_ctrl/base"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CONVERSIONS = int(os.environ.get("CTRL_ENERGY_CONVERSIONS", "3"))
SEED = 20251
T_CLK_NS = 1000.0 / 2.4
EDGE_NS = 0.05              # the ideal sources' edges, ahead of the driving cells
DRIVER = "sg13g2_buf_4"     # the constraints' set_driving_cell
LOAD_F = 10e-15             # the constraints' set_load, 0.010 pF
INPUTS = ("clk", "rst_n", "test", "cmp")
FLOP, FLOP_SLEW_NS = "sg13g2_dfrbpq_1", 0.0966


def run(command, log, cwd):
    with open(log, "w") as out:
        code = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"{command[0]} exited with {code}; see {log}")
    return Path(log).read_text(errors="replace")


def compile_activity(folder):
    """benches/ctrl_activity.sv around the routed netlist on the kit's Verilog models, compiled by Icarus into folder;
    the image's path."""
    kit = KIT / "verilog"
    image = folder / "ctrl_activity.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", "ctrl_activity", "-o", str(image),
         str(ROOT / "benches/ctrl_activity.sv"),
         str(RESULTS / "6_final.v"), str(kit / "sg13g2_stdcell.v"), str(kit / "sg13g2_udp.v")],
        folder / "ctrl_activity.compile.log", folder)
    return image


def gate_level(folder):
    """The routed netlist in Icarus over CONVERSIONS conversions: (VCD, stimulus file, figures of its log)."""
    image = compile_activity(folder)
    vcd, stimulus = folder / "ctrl_activity.vcd", folder / "ctrl_activity.stimulus"
    log = run(["vvp", "-n", str(image), f"+conversions={CONVERSIONS}", f"+seed={SEED}", f"+vcd={vcd}",
               f"+stimulus={stimulus}", "+codes"], folder / "ctrl_activity.log", folder)
    found = values(log)
    names = ["record_start_ns", "record_end_ns", "conversions", "failures"]
    for name in names + [f"code_{k}" for k in range(1, CONVERSIONS + 1)]:
        figure(found, name, "gate-level")
    if found["failures"] != 0 or found["conversions"] != CONVERSIONS:
        raise BenchError(f"the gate-level run converted {found['conversions']:.0f} of {CONVERSIONS} with "
                         f"{found['failures']:.0f} failures; see {folder / 'ctrl_activity.log'}")
    return vcd, stimulus, found


def waveforms(stimulus_text, vdd):
    """{input: PWL points 't v ...'} from the gate-level run's changes, each edge EDGE_NS long."""
    points = {name: [] for name in INPUTS}
    last = {}
    for line in stimulus_text.splitlines():
        fields = line.split()
        if (len(fields) != 1 + len(INPUTS) or any(bit not in ("0", "1") for bit in fields[1:])
                or not re.fullmatch(r"\d+(\.\d*)?", fields[0])):
            raise BenchError(f"unread line in the stimulus: {line!r}")
        time = float(fields[0])
        for name, bit in zip(INPUTS, fields[1:]):
            level = vdd if bit == "1" else 0.0
            if name not in last:
                points[name].append((0.0, level))
            elif level != last[name]:
                points[name] += [(time, last[name]), (time + EDGE_NS, level)]
            last[name] = level
    if not all(points.values()):
        raise BenchError("the stimulus holds no line")
    return {name: " ".join(f"{t:.4f}n {v:g}" for t, v in pts) for name, pts in points.items()}


def netlist(folder, cells_path, config="flow/ctrl_energy.toml"):
    design = routed.read_verilog((RESULTS / "6_final.v").read_text())
    parasitics = routed.read_spef((RESULTS / "6_final.spef").read_text(), design)
    cells = Path(cells_path).read_text()
    missing = sorted({inst.cell for inst in design.instances} - set(parse(cells)))
    if missing:
        raise BenchError(f"the routed netlist uses {', '.join(missing)}, which {config} does not list")
    text, ports = routed.spice_subcircuit(design, parasitics, cells)
    (folder / "sar_ctrl_routed.spice").write_text(text)
    return design, ports, sum(parasitics.totals.values())


def harness(title, header, cells, design, pwl, supply_comment, supply):
    """The first lines of a deck of the routed controller: its includes, each power group's supply (and the driving
    cells'), each input from its PWL through the constraints' driving cell and each output loaded as they load it."""
    lines = [title, f".include {header}", f".include {cells}", ".include sar_ctrl_routed.spice", "", supply_comment]
    for group in routed.GROUPS + ("drive",):
        lines.append(f"v{group} vdd_{group} 0 {supply}")
    lines += ["", "* inputs through the driving cell of the constraints"]
    for name in INPUTS:
        lines.append(f"vsource_{name} source_{name} 0 pwl({pwl[name]})")
        lines.append(f"xdrive_{name} {routed.spice_node(name)} source_{name} vdd_drive 0 {DRIVER}")
    lines += ["", "* output loads of the constraints"]
    lines += [f"cload_{routed.spice_node(bit)} {routed.spice_node(bit)} 0 {LOAD_F:g}"
              for bit, direction in design.ports if direction == "output"]
    return lines


def transistor_deck(header, cells, design, ports, pwl, start_ns, end_ns, vdd):
    outputs = [routed.spice_node(bit) for bit, direction in design.ports if direction == "output"]
    dout = [routed.spice_node(f"dout[{bit}]") for bit in range(10)]
    lines = harness(f"ctrl_energy: the routed controller on the kit's cells, {CONVERSIONS} conversions", header,
                    cells, design, pwl, "* supplies ramp from 0 under reset", f"pwl(0 0 100n {vdd})")
    saved = [f"i(v{group})" for group in routed.GROUPS] + [f"v({node})" for node in dout]
    lines += ["", "xdut " + " ".join(ports[:-1]) + " 0 sar_ctrl_routed", "",
              ".save " + " ".join(saved), f".tran 0.1n {end_ns + 1:.3f}n 0 20n"]
    for group in routed.GROUPS:
        lines.append(f".meas tran charge_{group} integ i(v{group}) from={start_ns:.3f}n to={end_ns:.3f}n")
    # each code a quarter period after the falling edge that ends its conversion, as the gate-level run reads it
    for k in range(1, CONVERSIONS + 1):
        at = start_ns + 12 * k * T_CLK_NS - T_CLK_NS / 2
        for bit, node in enumerate(dout):
            lines.append(f".meas tran dout_{k}_{bit} find v({node}) at={at:.3f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def flop_deck(header, cells, vdd):
    """One flop holding 1 and one holding 0, their clock an ideal ramp of FLOP_SLEW_NS (20 % to 80 %)."""
    ramp = FLOP_SLEW_NS / 0.6
    edges = [10.0, 20.0, 30.0, 40.0]
    clock = ["0 0"]
    for number_, t in enumerate(edges):
        low, high = (0, vdd) if number_ % 2 == 0 else (vdd, 0)
        clock += [f"{t}n {low}", f"{t + ramp:.4f}n {high}"]
    lines = [f"ctrl_energy: clock-pin energy of {FLOP}", f".include {header}", f".include {cells}",
             f"vclock clock 0 pwl({' '.join(clock)})", f"vreset reset 0 {vdd}",
             f"vone one 0 {vdd}", "vzero zero 0 0"]
    for state in ("one", "zero"):
        lines += [f"vdd_{state} vdd_{state} 0 {vdd}", f"x{state} q_{state} clock {state} reset vdd_{state} 0 {FLOP}"]
    lines.append(".tran 1p 50n")
    # the second rise and fall, each in a window of 2.5 ns, and a quiet window as long for the leakage
    for state in ("one", "zero"):
        lines += [f".meas tran rise_{state} integ i(vdd_{state}) from=29.5n to=32n",
                  f".meas tran fall_{state} integ i(vdd_{state}) from=39.5n to=42n",
                  f".meas tran quiet_{state} integ i(vdd_{state}) from=45n to=47.5n"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def code(found, reading, vdd):
    """The code on dout at one reading of the transistor run; a bit between 10 % and 90 % of the supply fails."""
    value = 0
    for bit in range(10):
        level = figure(found, f"dout_{reading}_{bit}", "routed") / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"dout[{bit}] stands at {level * vdd:.3f} V at reading {reading}")
        value |= int(level > 0.5) << bit
    return value


def supply_energies_pj(found, vdd, conversions):
    """{group: pJ a conversion} from the charge that each group's supply delivered, which ngspice gives negative."""
    energies = {group: -vdd * figure(found, f"charge_{group}", "routed") * 1e12 / conversions
                for group in routed.GROUPS}
    if any(energy <= 0 for energy in energies.values()):
        raise BenchError(f"a supply delivered no energy: {energies}")
    return energies


def report_energies_pj(groups, window_s, conversions):
    """{group: pJ a conversion} from OpenSTA's group totals in watts over the VCD's window."""
    return {group: groups[group][3] * window_s * 1e12 / conversions for group in routed.GROUPS}


def edge_energy_fj(found, edge, state, vdd):
    """The supply energy of one clock edge of the flop, less the leakage of a quiet window as long."""
    return -vdd * (figure(found, f"{edge}_{state}", "flop") - figure(found, f"quiet_{state}", "flop")) * 1e15


def opensta(folder, liberty_path, vcd, name):
    """OpenSTA's groups {name: (internal, switching, leakage, total)} in watts, and the annotated share."""
    report = folder / f"{name}.rpt"
    env = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(liberty_path), VCD=str(vcd),
               SCOPE="ctrl_activity/dut", REPORT=str(report))
    with open(folder / f"{name}.log", "w") as out:
        code = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/activity_power.tcl")], env=env,
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"OpenSTA exited with {code}; see {folder / (name + '.log')}")
    text = flow_report.read(report)
    return flow_report.power_groups(text), flow_report.annotated_share(text)


def main():
    header, cells, folder = signoff_environment()
    vdd = corner_parameter("vdd")
    for path in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.sdc"):
        if not (RESULTS / path).is_file():
            raise BenchError(f"{RESULTS / path} is missing: run the flow first (make flow)")

    vcd, stimulus, gate = gate_level(folder)
    start_ns, end_ns = gate["record_start_ns"], gate["record_end_ns"]
    design, ports, wire_f = netlist(folder, cells)
    pwl = waveforms(stimulus.read_text(), vdd)
    decks = [Deck(transistor_deck(header, cells, design, ports, pwl, start_ns, end_ns, vdd), "routed", folder),
             Deck(flop_deck(header, cells, vdd), "flop", folder, beside=True)]

    restricted_text, changed = liberty.input_defaults_restricted(LIBERTY.read_text())
    restricted_path = folder / "typical_defaults_restricted.lib"
    restricted_path.write_text(restricted_text)
    as_read, share = opensta(folder, LIBERTY, vcd, "opensta_liberty")
    restricted, _ = opensta(folder, restricted_path, vcd, "opensta_restricted")

    library = liberty.parse(LIBERTY.read_text())
    groups = {power.when: power for power in liberty.input_internal_power(library, FLOP, "CLK")}
    try:
        flop = values(decks[1].result())
        found = values(decks[0].result())
    finally:
        for deck in decks:
            deck.stop()

    for k in range(1, CONVERSIONS + 1):
        if code(found, k, vdd) != gate[f"code_{k}"]:
            raise BenchError(f"conversion {k}: the transistors give code {code(found, k, vdd)}, the gate-level run "
                             f"{gate[f'code_{k}']:.0f}")

    window_s = (end_ns - start_ns) * 1e-9
    spice = supply_energies_pj(found, vdd, CONVERSIONS)
    sta = report_energies_pj(as_read, window_s, CONVERSIONS)
    fixed = report_energies_pj(restricted, window_s, CONVERSIONS)
    total = {name: sum(table.values()) for name, table in (("spice", spice), ("sta", sta), ("fixed", fixed))}

    print(f"# {CONVERSIONS} conversions from seed {SEED}, {start_ns:.1f} to {end_ns:.1f} ns; "
          f"{len(design.instances)} cells, {wire_f * 1e15:.1f} fF of wiring; OpenSTA annotated {share:.1f} % of the pins")
    codes = ", ".join(f"{gate[f'code_{k}']:.0f}" for k in range(1, CONVERSIONS + 1))
    print(f"# codes {codes} on transistors and at gate level; the default internal-power groups of {len(changed)} "
          f"input pins restricted")
    print(f"energy_spice_pj = {total['spice']:.4f}")
    print(f"energy_sta_pj = {total['sta']:.4f}")
    print(f"energy_sta_restricted_pj = {total['fixed']:.4f}")
    for group in routed.GROUPS:
        print(f"energy_spice_{group}_pj = {spice[group]:.4f}")
        print(f"energy_sta_{group}_pj = {sta[group]:.4f}")
        print(f"energy_sta_restricted_{group}_pj = {fixed[group]:.4f}")
    print(f"sta_over_spice_pct = {(total['sta'] / total['spice'] - 1) * 100:.2f}")
    print(f"sta_restricted_over_spice_pct = {(total['fixed'] / total['spice'] - 1) * 100:.2f}")
    print(f"power_spice_uw = {total['spice'] * 1e-12 / (12 * T_CLK_NS * 1e-9) * 1e6:.3f}")

    default = groups.get("")
    if default is None:
        raise BenchError(f"{FLOP}/CLK has no default internal-power group")
    for state, when in (("one", "(D * RESET_B * Q)"), ("zero", "(!D * RESET_B * !Q)")):
        if when not in groups:
            raise BenchError(f"{FLOP}/CLK has no group for {when}")
        for edge, table in (("rise", groups[when].rise), ("fall", groups[when].fall)):
            print(f"flop_{state}_{edge}_fj = {edge_energy_fj(flop, edge, state, vdd):.3f}")
            print(f"liberty_{state}_{edge}_fj = {table.at(FLOP_SLEW_NS) * 1e3:.3f}")
    print(f"liberty_default_rise_fj = {default.rise.at(FLOP_SLEW_NS) * 1e3:.3f}")
    print(f"liberty_default_fall_fj = {default.fall.at(FLOP_SLEW_NS) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, routed.RoutedError, liberty.LibertyError, flow_report.ReportError) as error:
        print(f"ctrl_energy: {error}", file=sys.stderr)
        sys.exit(1)
