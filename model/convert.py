"""The convert bench: the whole converter on transistors at one corner, and the model of that corner against it.

benches/convert.sp (sar_core on transistors, the comparator as signoff simulates it, the controller through
d_cosim) holds twelve DC inputs and eight samples of a sine, and runs alone as one transient. This bench runs it as
parts at once, each from power-up with its share of the inputs: a DC part sets ndc and nconv to its count and
writes the staircase of its inputs; a sine part sets ndc = 0 and sine_first to its first sample, so that each
sample meets the sine at the phase it has in the whole deck. The parts' conversions make one record (model.codes):
the endpoint fit over the DC inputs, the aperture fit over the sine samples, each sample timed from its part's
phase 0. Power is the mean of the parts' figures, each over its conversions after the first, weighted by their
count. The model of the corner (model.blocks, no noise, no mismatch) converts the DC inputs that the parts
printed at their sampling instants:
    code_diff_lsb = max over the DC inputs of |code_model - code_transistors|

With --sweep N the bench converts N DC inputs drawn from a fixed seed, uniform over +-SWEEP_SPAN_V, in place of
the deck's, and prints how many conversions ran through (conversions_run), dc_err_lsb and code_diff_lsb over them.
"""

import argparse
import dataclasses
import re
import sys

import numpy as np

from . import blocks
from .codes import AnalysisError, Record, Sine, analyse, conversions, endpoint_line, ideal_code, report
from .netlist import NetlistError
from .sar import ModelError
from .spice import BenchError, Deck, corner_parameter, plain_deck, signoff_environment, values

DECK = "benches/convert.sp"
DC_CONVERSIONS = 12
SINE_SAMPLES = 8
PART_SIZE = 4
POWER = ("power_vdda_uw", "power_vref_uw", "power_vcm_uw", "power_uw")
SWEEP_SPAN_V = 0.95
SWEEP_SEED = 64
SWEEP_PART_SIZE = 8
CSV_HEADER = ["kind", "vin_v", "code", "ideal", "fit_err_lsb", "model_code"]
# a DC input of the convert deck: '.param vdK = V' or a continuation line '+ vdK = V'
DC_INPUT = re.compile(r"(?im)^(?:\.param|\+)\s+vd(\d+)\s*=\s*([-+0-9.eE]+)")
STAIRCASE = re.compile(r"(?ims)^(vdc([pn])\s+\S+\s+\S+\s+)pwl\(.*?\)[ \t]*$")


@dataclasses.dataclass
class Part:
    dc: list           # the DC inputs, in volts
    sine_first: int = 0
    sine_count: int = 0

    @property
    def conversions(self):
        return len(self.dc) + self.sine_count


def dc_inputs(deck):
    """The deck's DC inputs vd0..vd11 in volts; a missing, doubled or garbled one fails."""
    found = {}
    for index, value in DC_INPUT.findall(deck):
        if int(index) in found:
            raise BenchError(f"{DECK} sets vd{index} twice")
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise BenchError(f"{DECK} sets vd{index} to {value!r}") from None
    if sorted(found) != list(range(DC_CONVERSIONS)):
        raise BenchError(f"{DECK} sets the DC inputs {sorted(found)}, not vd0..vd{DC_CONVERSIONS - 1}")
    return [found[k] for k in range(DC_CONVERSIONS)]


def staircase(inputs, sign):
    """PWL points of one side's DC staircase: each input from 6 periods after the previous sampling instant."""
    if not inputs:
        return "pwl(0 0 1 0)"
    half = [f"{sign * v / 2:.12g}" for v in inputs]
    points = [f"0 {half[0]}"]
    for k in range(1, len(inputs)):
        points.append(f"{{tchg+{k - 1}*tconv}} {half[k - 1]} {{tchg+{k - 1}*tconv+5n}} {half[k]}")
    last = len(inputs) - 1
    points.append(f"{{tchg+{last}*tconv}} {half[-1]} {{tchg+{last}*tconv+5n}} 0")
    return "pwl(" + "\n+ ".join(points) + ")"


def set_parameter(deck, name, value):
    deck, count = re.subn(rf"(?im)^\.param {name}\s*=\s*\S+", f".param {name} = {value}", deck)
    if count != 1:
        raise BenchError(f"{DECK} sets no .param {name}")
    return deck


def part_deck(header, netlist, dc_inputs=(), sine_first=0, sine_count=0, title=None):
    """The convert deck on the given DC inputs alone and then sine samples sine_first.. of the whole deck's eight,
    from power-up, as a deck text for model.spice.Deck."""
    dc_inputs = [float(v) for v in dc_inputs]
    if len(dc_inputs) + sine_count < 2:
        raise BenchError("a part of the convert deck needs two or more conversions")
    if sine_count < 0 or sine_first < 0 or sine_first + sine_count > SINE_SAMPLES:
        raise BenchError(f"no sine samples {sine_first} to {sine_first + sine_count - 1} in {DECK}")
    if dc_inputs and sine_first:
        raise BenchError("a part with DC inputs takes the sine from its first sample")
    deck = plain_deck(DECK, header, netlist, title or f"sar_adc convert: {len(dc_inputs)} DC inputs, "
                                                       f"sine samples {sine_first} to {sine_first + sine_count - 1}")
    deck = set_parameter(deck, "nconv", len(dc_inputs) + sine_count)
    deck = set_parameter(deck, "ndc", len(dc_inputs))
    deck = set_parameter(deck, "sine_first", sine_first)
    sides = {}

    def written(match):
        sides[match[2].lower()] = True
        return match[1] + staircase(dc_inputs, 1 if match[2].lower() == "p" else -1)
    deck = STAIRCASE.sub(written, deck)
    if sorted(sides) != ["n", "p"]:
        raise BenchError(f"{DECK} has no DC staircase sources vdcp and vdcn")
    return deck


def deck_parts(inputs, size=PART_SIZE, sine=True):
    """The deck's inputs in parts of at most size conversions: the DC inputs in order, then the sine samples."""
    parts = [Part(list(inputs[k:k + size])) for k in range(0, len(inputs), size)]
    if sine:
        parts += [Part([], k, min(size, SINE_SAMPLES - k)) for k in range(0, SINE_SAMPLES, size)]
    if any(part.conversions < 2 for part in parts):
        raise BenchError(f"a part of fewer than two conversions: sizes {[p.conversions for p in parts]}")
    return parts


@dataclasses.dataclass
class Result:
    dc_vin: list
    dc_code: list
    sine: Sine = None
    sine_t: list = dataclasses.field(default_factory=list)      # from the sine's phase 0
    sine_code: list = dataclasses.field(default_factory=list)
    power: dict = dataclasses.field(default_factory=dict)


def read_part(log, part):
    """A part's conversions and power figures; a part that printed other counts than it was given fails."""
    dc_vin, codes, times, sine = conversions(log)
    if len(dc_vin) != len(part.dc) or len(codes) != part.conversions:
        raise BenchError(f"a part of {len(part.dc)} DC inputs and {part.sine_count} sine samples printed "
                         f"{len(dc_vin)} DC inputs and {len(codes)} codes")
    found = values(log)
    power = {}
    for name in POWER:
        if name not in found:
            raise BenchError(f"a part of the convert deck printed no {name}")
        power[name] = found[name]
    n_dc = len(dc_vin)
    sine_t = [t - sine.t0 for t in times[n_dc:]] if sine else []
    return Result(dc_vin, codes[:n_dc], sine, sine_t, codes[n_dc:], power)


def combine(results, parts):
    """One record of every part's conversions, and the power figures weighted by each part's counted
    conversions (all but its first)."""
    whole = Result([], [])
    weights = np.array([part.conversions - 1 for part in parts], float)
    for result in results:
        whole.dc_vin += list(result.dc_vin)
        whole.dc_code += list(result.dc_code)
        whole.sine_t += list(result.sine_t)
        whole.sine_code += list(result.sine_code)
        if result.sine is not None:
            if whole.sine is not None and (whole.sine.amp, whole.sine.freq) != (result.sine.amp, result.sine.freq):
                raise BenchError("the parts printed different sines")
            whole.sine = Sine(result.sine.amp, result.sine.freq, 0.0)
    for name in POWER:
        whole.power[name] = float(np.dot([r.power[name] for r in results], weights) / weights.sum())
    return whole


def start_parts(parts, header, netlist, folder, prefix="convert"):
    """Each part's deck started at once. The parts are the whole-converter run itself, so none runs at the niceness
    of a deck beside another: under load a niced part falls behind every other bench and holds up the run."""
    decks = []
    try:
        for k, part in enumerate(parts):
            deck = part_deck(header, netlist, part.dc, part.sine_first, part.sine_count)
            decks.append(Deck(deck, f"{prefix}_{k}", folder))
    except BaseException:
        for deck in decks:
            deck.stop()
        raise
    return decks


def collect(decks, parts):
    """The parts' results in order (None for a part that failed) and the failures as (part index, message);
    every deck is waited for."""
    results, failures = [], []
    for k, (deck, part) in enumerate(zip(decks, parts)):
        try:
            results.append(read_part(deck.result(), part))
        except (BenchError, AnalysisError) as error:
            results.append(None)
            failures.append((k, str(error)))
    return results, failures


def code_diff(model_codes, deck_codes):
    model_codes, deck_codes = np.asarray(model_codes), np.asarray(deck_codes)
    if model_codes.shape != deck_codes.shape or model_codes.size == 0:
        raise ValueError("the model and the deck give different numbers of codes")
    return int(np.max(np.abs(model_codes - deck_codes)))


def write_csv(path, record, figures, model_codes):
    """Every conversion: its kind, input (a sine sample's at its instant less the aperture delay), code, the ideal
    code, the error against the endpoint fit and, for a DC input, the model's code."""
    line = endpoint_line(record.dc_vin, record.dc_code)
    rows = [("dc", v, c, m) for v, c, m in zip(record.dc_vin, record.dc_code, model_codes)]
    if len(record.sine_t):
        tau = figures.aperture_ns * 1e-9
        rows += [("sine", float(record.sine(t - tau)), c, "") for t, c in zip(record.sine_t, record.sine_code)]
    with open(path, "w") as out:
        out.write(",".join(CSV_HEADER) + "\n")
        for kind, vin, code, model in rows:
            out.write(f"{kind},{vin:.9f},{int(code)},{int(ideal_code(vin))},{code + 0.5 - float(line(vin)):.4f},"
                      f"{model}\n")


def sweep_inputs(count, seed=SWEEP_SEED):
    return list(np.random.default_rng(seed).uniform(-SWEEP_SPAN_V, SWEEP_SPAN_V, count))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", type=int, default=0, help="convert this many inputs from a fixed seed instead")
    parser.add_argument("--seed", type=int, default=SWEEP_SEED, help="the sweep's seed")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_environment()
        vstep = corner_parameter("vref") - corner_parameter("vcm")
        temperature = corner_parameter("temp") + 273.15
        if args.sweep:
            if args.sweep < 2:
                raise BenchError("a sweep needs two or more inputs")
            parts = deck_parts(sweep_inputs(args.sweep, args.seed), SWEEP_PART_SIZE, sine=False)
        else:
            parts = deck_parts(dc_inputs(plain_deck(DECK, header, netlist)))
        decks = start_parts(parts, header, netlist, folder)
        try:
            model, _, _ = blocks.converter(header, netlist, folder, vstep, temperature, noise=False, beside=True)
            results, failures = collect(decks, parts)
        finally:
            for deck in decks:
                deck.stop()
        for k, message in failures:
            print(f"# part {k} failed: {message}")
        done = [(r, p) for r, p in zip(results, parts) if r is not None]
        if args.sweep:
            print(f"conversions = {sum(p.conversions for p in parts)}")
            print(f"conversions_run = {sum(p.conversions for _, p in done)}")
        if failures and not args.sweep:
            raise BenchError(f"{len(failures)} of {len(parts)} parts failed: {failures[0][1]}")
        if len(done) < 1:
            raise BenchError("no part ran through")
        whole = combine([r for r, _ in done], [p for _, p in done])
        record = Record(whole.dc_vin, whole.dc_code, whole.sine, whole.sine_t, whole.sine_code)
        figures = analyse(record)
        print(report(record, figures))
        if not args.sweep:
            for name, value in whole.power.items():
                print(f"{name} = {value:.6g}")
        model_codes = model.convert(np.array(whole.dc_vin), noisy=False)
        deck_codes = np.rint(whole.dc_code).astype(int)
        for vin, ours, theirs in zip(whole.dc_vin, model_codes, deck_codes):
            print(f"# vin {vin:+.6f} V  transistors {theirs:4d}  model {ours:4d}  difference {ours - theirs:+d}")
        write_csv(folder / "conversions.csv", record, figures, model_codes)
        print(f"code_diff_lsb = {code_diff(model_codes, deck_codes)}")
        if failures:
            return 1
    except (BenchError, AnalysisError, NetlistError, ModelError, ValueError) as error:
        print(f"error: convert: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
