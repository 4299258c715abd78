"""The routed controller as the flow wrote it: its gate-level Verilog and the wiring capacitance of its SPEF, typed
out as a transistor-level SPICE subcircuit of the kit's cells.

Each net becomes one node: the SPEF's resistances are left out, its capacitances to ground are summed on the node
and its coupling capacitances are kept between the two nodes, each once. Each cell is supplied by the node of its
power group (clock, sequential or combinational, as OpenSTA groups the power of a design), so that a bench can
measure the groups apart.
"""

import dataclasses
import re

from .netlist import parse

GROUPS = ("clock", "sequential", "combinational")
# cells that pass a clock from an input to their output
CLOCK_PASSING = (("sg13g2_buf_", "A", "X"), ("sg13g2_inv_", "A", "Y"), ("sg13g2_lgcp_", "CLK", "GCLK"))
SEQUENTIAL = ("sg13g2_df", "sg13g2_sdf", "sg13g2_dl", "sg13g2_lgcp_")
SUPPLY_PORTS = ("vdd", "vss")


class RoutedError(ValueError):
    """The routed netlist or its SPEF can't be read, or they disagree."""


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict              # pin -> net


@dataclasses.dataclass
class Design:
    name: str
    ports: list             # (bit name, direction), in the order declared
    instances: list


_VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+(?:'[bdh][0-9a-fA-FxzXZ_]+)?|'[bdh]\w+|[()\[\]:.,;{}=#]")


def _verilog_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = _VERILOG_TOKEN.findall(text)
    if re.sub(r"\s+", "", "".join(tokens)) != re.sub(r"\s+", "", text):
        raise RoutedError("the Verilog holds text that is not read")
    return tokens


def _name(token):
    return token[1:] if token.startswith("\\") else token


def read_verilog(text):
    """The one module of a flat gate-level netlist: its ports bit by bit, and its cell instances."""
    tokens = _verilog_tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise RoutedError("the Verilog ends early")
        token = tokens[position]
        if expected is not None and token != expected:
            raise RoutedError(f"the Verilog has {token!r} where {expected!r} belongs")
        position += 1
        return token

    def net():
        name = _name(take())
        if position < len(tokens) and tokens[position] == "[":
            take("[")
            bit = take()
            if not bit.isdigit():
                raise RoutedError(f"a bit select of {name} is no number")
            take("]")
            name = f"{name}[{bit}]"
        return name

    take("module")
    design = Design(_name(take()), [], [])
    take("(")
    while take() != ")":
        pass
    take(";")
    buses, declared, escaped = {}, set(), set()
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "wire"):
            width = None
            if tokens[position] == "[":
                take("[")
                msb = int(take())
                take(":")
                lsb = int(take())
                take("]")
                width = (msb, lsb)
            while True:
                raw = take()
                name = _name(raw)
                if raw != name:
                    escaped.add(name)
                if width:
                    step = -1 if width[0] > width[1] else 1
                    bits = [f"{name}[{i}]" for i in range(width[0], width[1] + step, step)]
                    buses[name] = bits
                else:
                    bits = [name]
                for bit in bits:
                    if word != "wire":
                        design.ports.append((bit, word))
                    declared.add(bit)
                if take() == ";":
                    break
            continue
        if word in ("assign", "inout", "reg", "supply0", "supply1"):
            raise RoutedError(f"the Verilog holds '{word}', which a flat netlist of cells should not")
        cell, name = word, _name(take())
        take("(")
        pins = {}
        while tokens[position] != ")":
            take(".")
            pin = take()
            take("(")
            if tokens[position] == ")":
                take(")")
            else:
                connected = net()
                if connected not in declared:
                    raise RoutedError(f"{name}.{pin} is on {connected}, which is not declared")
                pins[pin] = connected
                take(")")
            if tokens[position] == ",":
                take(",")
        take(")")
        take(";")
        design.instances.append(Instance(cell, name, pins))
    clashes = escaped & {bit for bits in buses.values() for bit in bits}
    if clashes:
        raise RoutedError(f"an escaped net has the name of a bus bit: {sorted(clashes)[0]}")
    if not design.instances:
        raise RoutedError("the Verilog holds no cell")
    return design


def _spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


@dataclasses.dataclass
class Parasitics:
    ground: dict            # net -> farads to ground
    coupling: dict          # (net, net), sorted -> farads
    totals: dict            # net -> the SPEF's total, farads


def read_spef(text, design):
    """The capacitance of each net of the design, from a SPEF whose nets and pins are those of its Verilog."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF|NF|F)\s*$", text, re.M)
    if not units:
        raise RoutedError("the SPEF gives no capacitance unit")
    scale = float(units[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0}[units[2]]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*[A-Z_]+\s*$)", text, re.M | re.S)
    if block:
        for line in block[1].splitlines():
            if line.strip():
                fields = line.split()
                if len(fields) != 2 or not fields[0].startswith("*"):
                    raise RoutedError(f"unread line in the SPEF's name map: {line!r}")
                names[fields[0]] = _spef_name(fields[1])

    pin_net = {(inst.name, pin): net for inst in design.instances for pin, net in inst.pins.items()}
    ports = {bit for bit, _ in design.ports}
    nets = ports | set(pin_net.values())

    def resolve(token):
        return names.get(token, _spef_name(token)) if token.startswith("*") else _spef_name(token)

    def node_net(token):
        if ":" in token:
            owner, _, part = token.rpartition(":")
            owner = resolve(owner)
            if part.isdigit():
                if owner not in nets:
                    raise RoutedError(f"SPEF node {token} lies on no net of the design")
                return owner
            if (owner, part) not in pin_net:
                raise RoutedError(f"SPEF node {token} is no connected pin of the design")
            return pin_net[(owner, part)]
        name = resolve(token)
        if name not in ports:
            raise RoutedError(f"SPEF node {token} is no port of the design")
        return name

    found = Parasitics({}, {}, {})
    seen = {}
    sections = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$(.*?)^\*END\s*$", text, re.M | re.S)
    if not sections:
        raise RoutedError("the SPEF holds no net")
    for token, total, body in sections:
        net = resolve(token)
        if net not in nets:
            raise RoutedError(f"SPEF net {net} is not in the Verilog")
        caps = re.search(r"^\*CAP\s*$(.*?)^(?=\*[A-Z]+\s*$)", body + "\n*RES\n", re.M | re.S)
        summed = 0.0
        found.ground.setdefault(net, 0.0)
        for line in caps[1].splitlines() if caps else []:
            fields = line.split()
            if not fields:
                continue
            try:
                value = float(fields[-1]) * scale
            except ValueError:
                raise RoutedError(f"unread capacitance in the SPEF: {line!r}") from None
            if len(fields) == 3:
                if node_net(fields[1]) != net:
                    raise RoutedError(f"SPEF net {net} holds a ground capacitance on another net: {line!r}")
                found.ground[net] += value
            elif len(fields) == 4:
                key = tuple(sorted((fields[1], fields[2])))
                first = node_net(fields[1])
                second = node_net(fields[2])
                if net not in (first, second):
                    raise RoutedError(f"SPEF net {net} holds a coupling between other nets: {line!r}")
                if key in seen:
                    if abs(seen[key] - value) > 1e-6 * max(abs(value), 1e-21):
                        raise RoutedError(f"the coupling {key} is given twice with different values")
                else:
                    seen[key] = value
                    # a coupling between two nodes of one net does nothing on a net of one node
                    if first != second:
                        pair = tuple(sorted((first, second)))
                        found.coupling[pair] = found.coupling.get(pair, 0.0) + value
            else:
                raise RoutedError(f"unread capacitance line in the SPEF: {line!r}")
            summed += value
        try:
            found.totals[net] = float(total) * scale
        except ValueError:
            raise RoutedError(f"unread total of SPEF net {net}: {total!r}") from None
        if abs(summed - found.totals[net]) > 1e-3 * found.totals[net] + 1e-19:
            raise RoutedError(f"SPEF net {net}: its capacitances sum to {summed:.4g} F, its total is {total}")
    connections = {}
    for net in list(pin_net.values()) + sorted(ports):
        connections[net] = connections.get(net, 0) + 1
    unextracted = sorted(net for net, count in connections.items() if count > 1 and net not in found.totals)
    if unextracted:
        raise RoutedError(f"{len(unextracted)} routed nets have no SPEF net, {unextracted[0]} the first")
    return found


def power_groups(design):
    """{instance: group}: clock for a cell whose every connected output lies on the clock network that the
    clock port starts, sequential for a flop or latch, else combinational."""
    drivers = {}
    for inst in design.instances:
        for pin, net in inst.pins.items():
            drivers.setdefault(net, []).append((inst, pin))
    clock_inputs = [bit for bit, direction in design.ports if direction == "input" and bit in ("clk", "clock")]
    if len(clock_inputs) != 1:
        raise RoutedError("the design has no single clock port (clk)")
    clock_nets, queue, clocked = set(clock_inputs), list(clock_inputs), set()
    while queue:
        net = queue.pop()
        for inst, pin in drivers.get(net, []):
            for prefix, passing, output in CLOCK_PASSING:
                if inst.cell.startswith(prefix) and pin == passing:
                    clocked.add(inst.name)
                    out_net = inst.pins.get(output)
                    if out_net is not None and out_net not in clock_nets:
                        clock_nets.add(out_net)
                        queue.append(out_net)
    groups = {}
    for inst in design.instances:
        if inst.name in clocked:
            groups[inst.name] = "clock"
        elif inst.cell.startswith(SEQUENTIAL):
            groups[inst.name] = "sequential"
        else:
            groups[inst.name] = "combinational"
    return groups


def spice_node(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def spice_subcircuit(design, parasitics, cells_text, name="sar_ctrl_routed"):
    """(text, ports): the design as a SPICE subcircuit of the kit's cells, whose ports are the design's bits in
    their order, then one supply node a power group (vdd_clock, vdd_sequential, vdd_combinational) and vss."""
    library = parse(cells_text)
    nodes = {}
    for net in sorted({bit for bit, _ in design.ports} | {n for i in design.instances for n in i.pins.values()}):
        node = spice_node(net)
        if node in nodes.values() or node in SUPPLY_PORTS or node.startswith(("vdd_", "nc_")) or node == "0":
            raise RoutedError(f"net {net} has no SPICE name of its own ({node})")
        nodes[net] = node
    groups = power_groups(design)
    ports = [nodes[bit] for bit, _ in design.ports] + [f"vdd_{group}" for group in GROUPS] + ["vss"]
    lines = [f".subckt {name} " + " ".join(ports)]
    unconnected = 0
    for number_, inst in enumerate(design.instances):
        cell = library.get(inst.cell.lower())
        if cell is None:
            raise RoutedError(f"no SPICE of cell {inst.cell} (instance {inst.name}) in the cells given")
        pins = {pin.lower(): net for pin, net in inst.pins.items()}
        unknown = set(pins) - set(cell.ports)
        if unknown:
            raise RoutedError(f"{inst.name}: {inst.cell} has no pin {sorted(unknown)[0]}")
        connections = []
        for port in cell.ports:
            if port == "vdd":
                connections.append(f"vdd_{groups[inst.name]}")
            elif port == "vss":
                connections.append("vss")
            elif port in pins:
                connections.append(nodes[pins[port]])
            else:
                connections.append(f"nc_{unconnected}")
                unconnected += 1
        lines.append(f"x{number_} " + " ".join(connections) + f" {inst.cell.lower()}")
    for number_, (net, farads) in enumerate(sorted(parasitics.ground.items())):
        if farads > 0:
            lines.append(f"cg{number_} {nodes[net]} vss {farads:.6g}")
    for number_, ((first, second), farads) in enumerate(sorted(parasitics.coupling.items())):
        if farads > 0:
            lines.append(f"cc{number_} {nodes[first]} {nodes[second]} {farads:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", ports
