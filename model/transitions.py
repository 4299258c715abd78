"""The transitions bench: the code transitions at 0 V and +-0.5 V on the transistors, against the model's.

For each transition c-1|c of TRANSITIONS (511|512 at 0 V, 767|768 near +0.5 V, 255|256 near -0.5 V) the model of
the corner (model.blocks: its block decks, no noise, no mismatch, the comparator's offset and memory included)
gives the input v_model at which its code turns to c. The transistors' transition is found by whole-converter
conversions (model.convert.part_deck, each deck from power-up, its inputs in rising order), one deck for each
transition, all at once: a grid of COARSE_POINTS inputs COARSE_STEP_LSB apart about v_model, moved on by its
width while it holds no transition, then FINE_POINTS inputs in the step that holds it, FINE_STEP_LSB apart. The
transition lies between the highest input that gives a code below c and the next, which gives c or above;
v_transistors is the middle of that interval. Each deck must print, at its sampling instants, the inputs that
it was given.
    difference_lsb = (v_model - v_transistors) / LSB
The bench prints each transition's v_transistors, v_model and difference, and whether the model lies within
AGREE_LSB of the transistors at each. A deck that stops fails the bench.
"""

import dataclasses
import sys

import numpy as np

from . import LSB_V, blocks, convert, sar
from .codes import AnalysisError
from .netlist import NetlistError
from .spice import BenchError, Deck, corner_parameter, signoff_environment

TRANSITIONS = (512, 768, 256)
COARSE_POINTS = 5
COARSE_STEP_LSB = 0.25
FINE_POINTS = 4
FINE_STEP_LSB = COARSE_STEP_LSB / (FINE_POINTS + 1)
MOVES = 2
AGREE_LSB = 0.1
AT_ONCE = 3
# the deck prints each input at its sampling instant to six digits; the search keeps the inputs it wrote
INPUT_TOLERANCE_V = 2e-6


@dataclasses.dataclass
class Search:
    code: int
    model_v: float
    inputs: list = dataclasses.field(default_factory=list)      # every input converted, in volts
    codes: list = dataclasses.field(default_factory=list)
    low: float = None           # the highest input below the transition
    high: float = None          # the lowest input at or above it

    @property
    def name(self):
        return f"{self.code - 1}_{self.code}"

    @property
    def transistors_v(self):
        return 0.5 * (self.low + self.high)

    @property
    def difference_lsb(self):
        return (self.model_v - self.transistors_v) / LSB_V


def coarse_grid(centre):
    half = (COARSE_POINTS - 1) / 2
    return [centre + (k - half) * COARSE_STEP_LSB * LSB_V for k in range(COARSE_POINTS)]


def fine_grid(low):
    return [low + k * FINE_STEP_LSB * LSB_V for k in range(1, FINE_POINTS + 1)]


def bracket(inputs, codes, code):
    """(low, high): the highest input whose code is below `code` and the lowest whose code is `code` or above;
    None for a side that no input holds. Codes that cross `code` more than once fail."""
    pairs = sorted(zip(inputs, codes))
    below = [v for v, c in pairs if c < code]
    above = [v for v, c in pairs if c >= code]
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and high < low:
        found = ", ".join(f"{v:+.6f} V: {int(c)}" for v, c in pairs)
        raise BenchError(f"the codes cross {code - 1}|{code} more than once ({found})")
    return low, high


def next_grid(search):
    """The inputs to convert next for a search, or None once its interval is FINE_STEP_LSB wide."""
    low, high = bracket(search.inputs, search.codes, search.code)
    search.low, search.high = low, high
    if low is not None and high is not None:
        if high - low <= 1.5 * FINE_STEP_LSB * LSB_V:
            return None
        if high - low <= 1.5 * COARSE_STEP_LSB * LSB_V:
            return fine_grid(low)
        raise BenchError(f"the grid about {search.name} left an interval of {(high - low) / LSB_V:.3f} LSB")
    if low is None and high is None:
        raise BenchError(f"no conversion of the search for {search.name}")
    width = COARSE_POINTS * COARSE_STEP_LSB * LSB_V
    if high is None:
        return coarse_grid(max(search.inputs) + 0.5 * width + 0.5 * COARSE_STEP_LSB * LSB_V)
    return coarse_grid(min(search.inputs) - 0.5 * width - 0.5 * COARSE_STEP_LSB * LSB_V)


def convert_grids(grids, header, netlist, folder, stage):
    """The codes of each grid (one whole-converter deck each, all at once): {code: (inputs, codes)}. Every deck
    is waited for; any that failed then fails the stage, each failure printed."""
    decks = {}
    try:
        for k, (code, inputs) in enumerate(grids.items()):
            text = convert.part_deck(header, netlist, inputs, title=f"sar_adc convert: the search for the "
                                                                   f"transition below code {code}, stage {stage}")
            decks[code] = Deck(text, f"transition_{code}_{stage}", folder, beside=k > 0)
        found, failures = {}, []
        for code, deck in decks.items():
            try:
                result = convert.read_part(deck.result(), convert.Part(grids[code]))
            except (BenchError, AnalysisError) as error:
                print(f"# the search for {code - 1}|{code} failed at stage {stage}: {error}")
                failures.append(str(error))
                continue
            printed = np.asarray(result.dc_vin, float)
            if printed.shape != (len(grids[code]),) or np.any(np.abs(printed - grids[code]) > INPUT_TOLERANCE_V):
                print(f"# the search for {code - 1}|{code} printed the inputs {list(printed)}, not {grids[code]}")
                failures.append(f"the deck for {code - 1}|{code} converted other inputs than it was given")
                continue
            found[code] = (list(grids[code]), [int(round(c)) for c in result.dc_code])
        if failures:
            raise BenchError(f"{len(failures)} of {len(decks)} decks failed: {failures[0]}")
        return found
    finally:
        for deck in decks.values():
            deck.stop()


def search(searches, header, netlist, folder):
    grids = {s.code: coarse_grid(s.model_v) for s in searches}
    stage = 0
    while grids:
        if stage > MOVES + 1:
            raise BenchError(f"no transition within {MOVES} moves of the grid: {', '.join(map(str, grids))}")
        found = convert_grids(grids, header, netlist, folder, stage)
        grids = {}
        for s in searches:
            if s.code in found:
                s.inputs += found[s.code][0]
                s.codes += found[s.code][1]
                following = next_grid(s)
                if following is not None:
                    grids[s.code] = following
        stage += 1


def report(searches):
    lines = []
    for s in searches:
        for v, c in sorted(zip(s.inputs, s.codes)):
            lines.append(f"# {s.name}: vin {v:+.6f} V  code {c}")
    agreeing = 0
    for s in searches:
        agrees = abs(s.difference_lsb) <= AGREE_LSB
        agreeing += agrees
        lines.append(f"# transition {s.code - 1}|{s.code}: transistors {s.transistors_v:+.6f} V (between "
                     f"{s.low:+.6f} and {s.high:+.6f} V), model {s.model_v:+.6f} V, difference "
                     f"{s.difference_lsb:+.3f} LSB, {'within' if agrees else 'NOT within'} {AGREE_LSB} LSB")
    for s in searches:
        lines.append(f"transition_{s.name}_transistors_v = {s.transistors_v:.8f}")
        lines.append(f"transition_{s.name}_model_v = {s.model_v:.8f}")
        lines.append(f"transition_{s.name}_diff_lsb = {s.difference_lsb:.4f}")
    lines.append(f"# the model lies within {AGREE_LSB} LSB of the transistors at {agreeing} of {len(searches)} "
                 f"transitions (each found to {FINE_STEP_LSB:.2f} LSB)")
    lines.append(f"transitions_agreeing = {agreeing}")
    lines.append(f"transition_diff_lsb = {max(abs(s.difference_lsb) for s in searches):.4f}")
    return "\n".join(lines)


def main(argv=None):
    try:
        header, netlist, folder = signoff_environment()
        vstep = corner_parameter("vref") - corner_parameter("vcm")
        temperature = corner_parameter("temp") + 273.15
        model, _, _ = blocks.converter(header, netlist, folder, vstep, temperature, noise=False, at_once=AT_ONCE)
        searches = [Search(code, sar.transition(model, code)) for code in TRANSITIONS]
        search(searches, header, netlist, folder)
        print(report(searches))
    except (BenchError, AnalysisError, NetlistError, sar.ModelError, ValueError) as error:
        print(f"error: transitions: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
