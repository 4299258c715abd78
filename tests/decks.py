"""A product deck in ngspice with stand-in cells, for the tests of the measurements inside the decks."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ".param vdd=1.2 vref=1.0 vcm=0.5\n"


def run_deck(tmp_path, deck, cells, replace=None, timeout=300):
    """ngspice on benches/DECK with the supplies and the stand-in cells (and any .param lines) after its title, and
    each replacement made in its text; (exit code, output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / "benches" / deck).read_text()
    for old, new in (replace or {}).items():
        assert old in text, f"{deck} no longer holds {old!r}"
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    (tmp_path / deck).write_text(f"{title}\n{SUPPLIES}{cells}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output)}
