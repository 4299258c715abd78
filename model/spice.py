"""ngspice decks of the command benches: written, run and read in the bench's folder.

A command bench of signoff includes $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the cells, a
drawn cell as its flat extraction) in decks of its own. signoff rewrites inner net names of an extracted cell
(x1.xp to x1_xp) only in plain decks, so a plain bench deck reused here has them rewritten by plain_deck.
"""

import os
import re
import subprocess
from pathlib import Path

from . import COMPARATOR
from .netlist import find_net, flatten, read

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([@\w.\[\]]+)\s*=\s*(\S+)", re.M)
FAILURE = re.compile(r"(?im)^.*\b(error|fatal|timestep too small|failed)\b.*$")
# ngspice's search for the operating point at the start, when gmin and source stepping fail and its transient
# operating point then succeeds: the decks start with every supply at 0 V and ramp it up, so no latch is powered
# there; the notes are taken out before the log is searched for failures, the sequence only, and only whole.
RECOVERED_OP = re.compile(r"(?m)^Note: Starting dynamic gmin stepping\n"
                          r"Warning: Dynamic gmin stepping failed\n"
                          r"Note: Starting true gmin stepping\n"
                          r"Warning: True gmin stepping failed\n"
                          r"Note: Starting source stepping\n"
                          r"Warning: source stepping failed\n"
                          r"Note: Transient op started\n"
                          r"Note: Transient op finished successfully\n")


class BenchError(RuntimeError):
    """A deck failed, or its output could not be read."""


def signoff_environment():
    """(header, netlist, folder) of the signoff run; an error outside one."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set (run it as a signoff bench)") from None


def corner_parameter(name, default=None):
    """A corner's value from signoff's environment (SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VREF ...)."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        if default is None:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} is no number: {text!r}") from None


# A command bench holds one of signoff's places, one core; the decks that it runs beside its first one run at this
# niceness, so that they take what signoff's own runs leave and never slow them.
BESIDE_NICE = 5


class Deck:
    """One deck started in folder (name.sp, name.log); result() waits for it and returns its log, or fails on any
    error line or exit code. beside: the deck runs beside another of the same bench, at nice BESIDE_NICE."""

    def __init__(self, text, name, folder, beside=False):
        folder = Path(folder)
        self.name, self.log = name, folder / f"{name}.log"
        (folder / f"{name}.sp").write_text(text)
        command = (["nice", "-n", str(BESIDE_NICE)] if beside else []) + ["ngspice", "-b", f"{name}.sp"]
        with open(self.log, "w") as out:
            self.process = subprocess.Popen(command, cwd=folder, stdout=out,
                                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    def result(self):
        code = self.process.wait()
        text = self.log.read_text(errors="replace")
        bad = FAILURE.search(RECOVERED_OP.sub("", text))
        if code != 0 or bad:
            raise BenchError(f"{self.name} deck failed ({bad[0].strip() if bad else f'exit {code}'}); see {self.log}")
        return text

    def done(self):
        return self.process.poll() is not None

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_deck(text, name, folder):
    """Runs one deck in folder and returns its log (Deck.result)."""
    return Deck(text, name, folder).result()


def values(log):
    """Every 'name = number' line of a log, the last one of each name; a line whose value is no number is skipped,
    so a figure printed only so is missing (figure() fails on it)."""
    found = {}
    for key, raw in VALUE.findall(log):
        try:
            found[key.lower()] = float(raw)
        except ValueError:
            continue
    return found


def figure(found, name, deck):
    if name not in found:
        raise BenchError(f"the {deck} deck printed no {name}")
    return found[name]


def inner_nets(body, instance, leaves):
    """instance.x2.ql in the netlist's own form wherever it stands (v(...), .ic, an element's node): x2_ql for a
    flat extraction, x2.ql for a hierarchical one. A path that names no net of sar_comp fails."""
    def mapped(match):
        net = find_net(leaves, match[2])
        if net is None:
            raise BenchError(f"{instance}.{match[2]} names no net of {COMPARATOR}")
        return f"{match[1]}{instance}.{net}"
    return re.sub(rf"(^|[\s(,=]){re.escape(instance)}\.(\w+(?:\.\w+)+)", mapped, body, flags=re.I | re.M)


def with_root(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def local_includes(body, folder):
    """A deck's .include of a relative path, which the run's folder would not find: the file's text in its place
    where it names $ROOT (ngspice expands no $ROOT), else its absolute path."""
    def included(match):
        target = folder / match[2]
        if not target.is_file():
            raise BenchError(f"{target} is missing")
        text = target.read_text()
        if re.search(r"\$ROOT\b|\$\{ROOT\}", text):
            return with_root(text)
        return f"{match[1]}{target.resolve()}"
    return re.sub(r"(?im)^(\.include\s+)\"?([^\s\"/$][^\s\"]*)\"?\s*$", included, body)


def plain_deck(path, header, netlist, title=None):
    """A plain bench deck of benches/ for a command bench: its title replaced, signoff's header and cells included,
    its own relative includes resolved, $ROOT written out, and the inner nets of its sar_comp instances in the
    netlist's form."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    first, _, body = path.read_text().partition("\n")
    body = with_root(local_includes(body, path.parent))
    instances = re.findall(rf"(?im)^(x\S+)\s.*\b{COMPARATOR}\s*$", body)
    if instances:
        leaves = flatten(read(netlist), COMPARATOR)
        for instance in instances:
            body = inner_nets(body, instance.lower(), leaves)
    return f"* {title or first.lstrip('* ')}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"
