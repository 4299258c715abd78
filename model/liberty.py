"""Liberty files read as their groups: the internal-power groups of a cell's pins, their energy at an input slew,
and a copy of a library in which the default (when-less) internal-power group of each input pin that also has
state-dependent ones holds only for the states that none of them covers.

A default group beside conditional ones is meant for the states that no condition covers, but OpenSTA adds an input
pin's groups, each weighted by the probability of its condition and a group without one by 1, so it counts the
default on top of the others in every state. The copy gives the default the complement of the others' conditions.
"""

import dataclasses
import re
import sys
from pathlib import Path


class LibertyError(ValueError):
    """The Liberty text can't be read, or holds no such cell, pin or table."""


@dataclasses.dataclass
class Group:
    kind: str
    args: str
    start: int              # offset of the group's first character in the text
    end: int                # offset just past its closing brace
    attributes: dict = dataclasses.field(default_factory=dict)
    children: list = dataclasses.field(default_factory=list)

    def find(self, kind, args=None):
        return [child for child in self.children if child.kind == kind and (args is None or child.args == args)]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[A-Za-z_][\w.\[\]]*|[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
                    r'|[(){}:;,]|.', re.S)


def parse(text):
    """The library's top group, with its children, their attributes and their places in the text."""
    stack = [Group("", "", 0, len(text))]
    statement = []          # tokens of the statement being read: (token, offset)
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        token = match.group()
        start, position = match.start(), match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        if token == "{":
            words = [t for t, _ in statement]
            if len(words) < 3 or words[1] != "(" or words[-1] != ")":
                raise LibertyError(f"a group at offset {start} has no name and arguments")
            group = Group(words[0], "".join(words[2:-1]).replace('"', ""), statement[0][1], -1)
            stack[-1].children.append(group)
            stack.append(group)
            statement = []
        elif token == "}":
            if statement or len(stack) == 1:
                raise LibertyError(f"a brace at offset {start} closes nothing, or a statement before it is open")
            stack[-1].end = position
            stack.pop()
        elif token == ";":
            words = [t for t, _ in statement]
            if len(words) >= 3 and words[1] == ":":
                stack[-1].attributes[words[0]] = " ".join(words[2:]).strip('"')
            elif len(words) >= 3 and words[1] == "(" and words[-1] == ")":
                stack[-1].attributes.setdefault(words[0], "".join(words[2:-1]))
            else:
                raise LibertyError(f"unread statement ending at offset {start}: {' '.join(words)!r}")
            statement = []
        else:
            statement.append((token, start))
    if len(stack) != 1 or statement:
        raise LibertyError("the Liberty text ends inside a group or statement")
    libraries = stack[0].find("library")
    if len(libraries) != 1:
        raise LibertyError("the text holds no single library group")
    return libraries[0]


def cell(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise LibertyError(f"the library holds no single cell {name}")
    return found[0]


def pin(cell_group, name):
    found = cell_group.find("pin", name)
    if len(found) != 1:
        raise LibertyError(f"cell {cell_group.args} has no single pin {name}")
    return found[0]


def _numbers(text):
    try:
        return [float(value) for value in text.replace('"', "").replace("\\", "").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"unread numbers: {text!r}") from None


@dataclasses.dataclass
class Table:
    index: list             # input slews, or [] for a scalar
    values: list

    def at(self, slew):
        """Linear in the slew between the table's points; outside them it fails."""
        if not self.index:
            return self.values[0]
        if not self.index[0] <= slew <= self.index[-1]:
            raise LibertyError(f"slew {slew} lies outside the table's {self.index[0]} to {self.index[-1]}")
        for (x0, y0), (x1, y1) in zip(zip(self.index, self.values), zip(self.index[1:], self.values[1:])):
            if x0 <= slew <= x1:
                return y0 + (y1 - y0) * (slew - x0) / (x1 - x0)
        raise LibertyError("the table's slews do not rise")


def _table(group):
    values = _numbers(group.attributes.get("values", ""))
    index = _numbers(group.attributes["index_1"]) if "index_1" in group.attributes else []
    if not values or (index and len(index) != len(values)) or (not index and len(values) != 1):
        raise LibertyError(f"a {group.kind} table of {len(values)} values on {len(index)} slews is not one of an input pin")
    return Table(index, values)


@dataclasses.dataclass
class InternalPower:
    when: str               # '' for the default group
    rise: Table
    fall: Table

    def energy(self, slew):
        """Mean of the rise and fall energy at the slew, as OpenSTA takes it for a transition."""
        return (self.rise.at(slew) + self.fall.at(slew)) / 2


def input_internal_power(library, cell_name, pin_name):
    """The internal-power groups of an input pin, in the library's order."""
    group = pin(cell(library, cell_name), pin_name)
    if group.attributes.get("direction") != "input":
        raise LibertyError(f"{cell_name}/{pin_name} is not an input")
    found = []
    for power in group.find("internal_power"):
        rise, fall = power.find("rise_power"), power.find("fall_power")
        if len(rise) != 1 or len(fall) != 1:
            raise LibertyError(f"an internal-power group of {cell_name}/{pin_name} lacks its rise or fall table")
        found.append(InternalPower(power.attributes.get("when", ""), _table(rise[0]), _table(fall[0])))
    if not found:
        raise LibertyError(f"{cell_name}/{pin_name} has no internal-power group")
    return found


def input_defaults_restricted(text):
    """(text, changed): the library with the default internal-power group of each input pin that also has
    conditional ones restricted to the states that none of them covers; changed lists each (cell, pin, when)."""
    library = parse(text)
    inserts, changed = [], []
    for cell_group in library.find("cell"):
        for pin_group in cell_group.find("pin"):
            if pin_group.attributes.get("direction") != "input":
                continue
            powers = pin_group.find("internal_power")
            conditions = [power.attributes["when"] for power in powers if "when" in power.attributes]
            defaults = [power for power in powers if "when" not in power.attributes]
            if not defaults or not conditions:
                continue
            if any(not re.fullmatch(r"[\w\s()!*&+|^']+", condition) for condition in conditions):
                raise LibertyError(f"{cell_group.args}/{pin_group.args}: a condition that is not read")
            when = "!(" + " + ".join(f"({condition})" for condition in conditions) + ")"
            for power in defaults:
                brace = text.index("{", power.start) + 1
                line_end = text.index("\n", brace) + 1
                indent = re.match(r"[ \t]*", text[line_end:])[0]
                inserts.append((line_end, f'{indent}when : "{when}";\n'))
            changed.append((cell_group.args, pin_group.args, when))
    pieces, position = [], 0
    for offset, line in sorted(inserts):
        pieces += [text[position:offset], line]
        position = offset
    pieces.append(text[position:])
    return "".join(pieces), changed


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.liberty LIBERTY COPY", file=sys.stderr)
        return 2
    try:
        text, changed = input_defaults_restricted(Path(argv[1]).read_text())
    except (OSError, LibertyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"liberty: the default internal-power groups of {len(changed)} input pins restricted to the states that "
          f"their conditions leave")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
