"""SPICE netlists as the sign-off netlist holds them: .subckt blocks, flattened to one cell's leaf elements.

A leaf is named by its instance path as ngspice names it (lower case, instances joined by dots: x1.xmip). Its
nets are the cell's own nets by name, and a net n inside instance x1 becomes x1.n. A flat extraction writes that
net as x1_n at the cell's level, so find_net accepts either form.
"""

import dataclasses
import re
from pathlib import Path

# The kit's device subcircuits (ihp-sg13g2 ngspice models): an instance of one is a leaf, not a missing subcircuit.
KIT_DEVICES = frozenset("""
    sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos sg13_hv_svaricap
    cap_cmim cap_rfcmim rsil rppd rhigh rparasitic cparasitic
    dantenna dpantenna ddnwpsub dpwdnw isolbox ntap1 ptap1 schottky_nbl1 bondpad
    npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t pnpmpa
    nmoscl_2 nmoscl_4 diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv
""".split())

GLOBAL_NETS = frozenset({"0", "gnd"})

# terminals of the elements whose count is fixed; X, N and the rest list nodes up to their model's name
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
             "e": 4, "g": 4, "s": 4, "t": 4, "m": 4, "k": 0}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """The netlist can't be read or holds no such cell, subcircuit, net or device."""


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str = ""         # the subcircuit or model named, if any
    value: str = ""         # the bare value of an R, C, L, V or I
    params: tuple = ()      # (key, value) pairs as written

    @property
    def kind(self):
        return self.name[0]

    def param(self, key, default=None):
        for name, value in self.params:
            if name == key:
                return value
        return default


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list


@dataclasses.dataclass(frozen=True)
class Leaf:
    path: str               # instance path from the cell, as ngspice names it
    element: Element        # as written, its nodes replaced below
    nodes: tuple            # flattened net names

    @property
    def model(self):
        return self.element.model


def number(text):
    """A SPICE number: 1.5f, 2e-15, 10Meg, 0.35fF (letters after the scale are a unit)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def _logical_lines(text, source="line", folder=None, seen=()):
    """(place, text) with continuations joined, comments removed and .include files read in."""
    lines = []
    control = False
    for number_, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if stripped.startswith("+"):
            if not lines or lines[-1][0] is None:
                raise NetlistError(f"{source} {number_}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif word in (".include", ".inc"):
            lines += _included(stripped, f"{source} {number_}", folder, seen)
            lines.append((None, ""))     # a continuation can't reach into the included file
        else:
            lines.append((f"{source} {number_}", stripped))
    return [line for line in lines if line[0] is not None]


def _included(line, where, folder, seen):
    name = line.split(None, 1)[1].strip() if len(line.split(None, 1)) > 1 else ""
    name = name.strip("\"'")
    if not name or folder is None:
        raise NetlistError(f"{where}: an .include that can't be followed")
    path = (Path(folder) / name).resolve()
    if path in seen:
        raise NetlistError(f"{where}: {path} includes itself")
    if not path.is_file():
        raise NetlistError(f"{where}: no file {path} to include")
    return _logical_lines(path.read_text(errors="replace"), str(path), path.parent, seen + (path,))


_TOKEN = re.compile(r"""(?:[^\s{}'"]+|\{[^{}]*\}|'[^']*'|"[^"]*")+""")


def _tokens(line, where):
    if line.count("{") != line.count("}") or line.count("'") % 2 or line.count('"') % 2:
        raise NetlistError(f"{where}: unbalanced braces or quotes")
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = _TOKEN.findall(line)
    if "".join(tokens) != re.sub(r"\s+", "", line):
        raise NetlistError(f"{where}: unreadable text")
    return tokens


def _split_params(tokens, where):
    """Positional tokens, then key=value pairs; a positional token after a pair is an error."""
    positional, params = [], []
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: parameter {token!r} lacks its name or value")
            params.append((key.lower(), value))
        elif params:
            raise NetlistError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, tuple(params)


def _element(tokens, where):
    name = tokens[0].lower()
    if not re.fullmatch(r"[a-z]\S*", name):
        raise NetlistError(f"{where}: {tokens[0]!r} is no element name")
    kind = name[0]
    if kind == "a":
        return Element(name, ())     # XSPICE code models: no net of a netlist's cells
    positional, params = _split_params(tokens[1:], where)
    positional = [token.lower() if not token.startswith("{") else token for token in positional]
    if kind in TERMINALS:
        count = TERMINALS[kind]
        if len(positional) < count:
            raise NetlistError(f"{where}: {name} needs {count} nodes")
        nodes, rest = tuple(positional[:count]), positional[count:]
        model = value = ""
        if kind in "rclvi" and rest:
            value = " ".join(rest)
            if rest and re.fullmatch(r"[a-z_]\w*", rest[0]) and not re.fullmatch(r"(dc|ac|pulse|pwl|sin).*", rest[0]):
                model, value = rest[0], " ".join(rest[1:])
        elif rest:
            model = rest[-1] if kind == "m" else rest[0]
        if kind == "m" and len(rest) != 1:
            raise NetlistError(f"{where}: {name} needs four nodes and a model")
        return Element(name, nodes, model, value, params)
    if len(positional) < 2:
        raise NetlistError(f"{where}: {name} needs a node and a model")
    return Element(name, tuple(positional[:-1]), positional[-1], "", params)


def parse(text, folder=None, source="line"):
    """Subcircuits by lower-case name. Elements outside any subcircuit are kept under the name ''. An .include
    is read from the folder given (relative paths) and fails without one."""
    library = {"": Subcircuit("", (), [])}
    current = library[""]
    for where, line in _logical_lines(text, source, folder):
        tokens = _tokens(line, where)
        word = tokens[0].lower()
        if word == ".subckt":
            if current.name:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            name = tokens[1].lower()
            if name in library:
                raise NetlistError(f"{where}: subcircuit {name} defined twice")
            current = library[name] = Subcircuit(name, tuple(ports), [])
        elif word == ".ends":
            if not current.name:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {current.name}")
            current = library[""]
        elif word.startswith("."):
            continue
        else:
            current.elements.append(_element(tokens, where))
    if current.name:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return parse(path.read_text(errors="replace"), path.resolve().parent, str(path))


def flatten(library, cell, devices=KIT_DEVICES):
    """The leaf elements of one cell, through every level of its subcircuits."""
    cell = cell.lower()
    if cell not in library or not cell:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    leaves = []
    _descend(library, library[cell], "", {port: port for port in library[cell].ports}, devices, leaves, [cell])
    return leaves


def _descend(library, subcircuit, prefix, bound, devices, leaves, stack):
    def net(node):
        if node in bound:
            return bound[node]
        if node in GLOBAL_NETS or not prefix:
            return node
        return f"{prefix}.{node}"

    for element in subcircuit.elements:
        path = f"{prefix}.{element.name}" if prefix else element.name
        nodes = tuple(net(node) for node in element.nodes)
        if element.kind == "x" and element.model not in devices:
            child = library.get(element.model)
            if child is None or not element.model:
                raise NetlistError(f"{path} instantiates {element.model}, which is neither in the netlist nor a kit device")
            if element.model in stack:
                raise NetlistError(f"{path}: subcircuit {element.model} contains itself")
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{path} gives {len(nodes)} nodes to {element.model}, which has {len(child.ports)} ports")
            _descend(library, child, path, dict(zip(child.ports, nodes)), devices, leaves, stack + [element.model])
        else:
            leaves.append(Leaf(path, element, nodes))


def find_net(leaves, path):
    """The flattened net that the schematic path (x1.xp) names: x1.xp in a hierarchical netlist, x1_xp in a flat
    extraction. None when no leaf touches it; an error when both forms are there."""
    path = path.lower()
    forms = {path, path.replace(".", "_")}
    found = {node for leaf in leaves for node in leaf.nodes if node in forms}
    if len(found) > 1:
        raise NetlistError(f"both {' and '.join(sorted(found))} are nets: which one is {path} is unclear")
    return found.pop() if found else None
