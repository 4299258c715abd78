"""Offset extractor: the input at which a comparator's decision stream changes from 0 to 1.

The stream is pairs (input, decision), decision 1 meaning "input above the comparator's threshold". Its inputs
may come in any order (a sweep, or a search that jumps about). The threshold is placed between two neighbouring
inputs so that the fewest decisions disagree with it (0 below, 1 above); where several places tie, the middle of
them is taken, and the offset is the midpoint of the two inputs around it. A stream with no 0 below a 1, or with
more disagreements than agreements (an inverted polarity), has no transition and is an error.
"""

import dataclasses

import numpy as np


class ExtractError(ValueError):
    """The stream can't give a transition: empty, garbled, one-sided or of the wrong polarity."""


@dataclasses.dataclass
class Transition:
    offset: float         # input at the transition, in the stream's unit
    below: float          # the input just under it (decision 0 side)
    above: float          # the input just over it (decision 1 side)
    disagreements: int    # decisions on the wrong side of the transition

    @property
    def resolution(self):
        return self.above - self.below


def transition(inputs, decisions):
    vin = np.asarray(inputs, dtype=float).ravel()
    raw = np.asarray(decisions, dtype=float).ravel()
    if vin.size == 0 or vin.size != raw.size:
        raise ExtractError(f"need one decision for each input, got {vin.size} inputs and {raw.size} decisions")
    if not (np.all(np.isfinite(vin)) and np.all(np.isin(raw, (0.0, 1.0)))):
        raise ExtractError("inputs must be finite numbers and decisions 0 or 1")
    order = np.argsort(vin, kind="stable")
    vin, dec = vin[order], raw[order].astype(int)
    levels = np.unique(vin)
    if levels.size < 2:
        raise ExtractError("all inputs are equal")
    # Cost of a threshold between levels[j-1] and levels[j]: ones below it plus zeros above it.
    ones_below = np.array([np.sum(dec[vin < level]) for level in levels])
    zeros_above = np.array([np.sum(1 - dec[vin >= level]) for level in levels])
    cost = ones_below + zeros_above
    inner = cost[1:]                                       # thresholds strictly inside the swept range
    best = int(np.min(inner))
    if np.all(dec == 0) or np.all(dec == 1):
        raise ExtractError("the decisions never change over the inputs given: the transition is outside them")
    if best * 2 >= vin.size:
        raise ExtractError("the decisions fall as the input rises: the polarity is inverted or the stream is garbled")
    places = np.flatnonzero(inner == best) + 1
    j = int(places[len(places) // 2])
    below, above = float(levels[j - 1]), float(levels[j])
    return Transition((below + above) / 2, below, above, best)


def read_stream(text):
    """Pairs 'input decision' a line; '#' starts a comment. Anything else is an error."""
    inputs, decisions = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ExtractError(f"line {number}: expected 'input decision', got {line.strip()!r}")
        try:
            inputs.append(float(words[0]))
            decisions.append(float(words[1]))
        except ValueError:
            raise ExtractError(f"line {number}: not numbers: {line.strip()!r}") from None
    return inputs, decisions


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="Offset at the 0-to-1 transition of a decision stream.")
    parser.add_argument("stream", help="file of 'input_mV decision' lines")
    args = parser.parse_args(argv)
    try:
        with open(args.stream) as handle:
            found = transition(*read_stream(handle.read()))
    except (OSError, ExtractError) as error:
        print(f"error: offset extractor: {error}", file=sys.stderr)
        return 2
    print(f"# transition between {found.below:+.4f} and {found.above:+.4f} mV, {found.disagreements} decisions disagree")
    print(f"offset_mv = {found.offset:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
