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

A sixth part, the restart part, runs beside them: one DC input, then CLK held low in the R that follows for
STOP_PERIODS periods (100 us), then another DC input, the first conversion after the restart. It is judged
against the endpoint-fit line of the twelve DC codes and takes no part in the figures above:
    restart_err_lsb = |code_after + 0.5 - line(vin_after)|
and the analog core's supplies in the stop, each a mean over the window that leaves out its first STANDBY_SETTLE
periods (VCM as mean |I|, as the power figures count it):
    standby_current_na = I_VDDA + I_VREF + |I_VCM|      standby_uw = VDDA I_VDDA + VREF I_VREF + VCM |I_VCM|

With --sweep N the bench converts N DC inputs drawn from a fixed seed, uniform over +-SWEEP_SPAN_V, in place of
the deck's, and prints how many conversions ran through (conversions_run), dc_err_lsb and code_diff_lsb over them;
the sweep runs no restart part.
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
from .spice import BenchError, Deck, corner_parameter, figure, plain_deck, signoff_environment, values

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

# The restart part's inputs lie off the deck's DC set and at least 0.3 LSB from the model's nearest code transition
# at every corner (the model of the block decks of `make sweep` on the drawn blocks), so that the code after the
# restart has one right answer. The input before the stop is near the lower end and the one after it in the upper
# half, 1.44 V apart: whatever the long R leaves of the previous sample or DAC state then shows as a large error.
# One conversion before the stop keeps the part to about two thirds of a four-conversion part's processor time.
RESTART_DC = (-0.9281, 0.5142)
RESTART_BEFORE = 1                  # conversions before the stop
STOP_PERIODS = 240                  # 100 us at 2.4 MHz, a whole number of periods
# The window leaves out the stop's first 40 us. After the last edge the comparator's tail node and the arbiter's
# stacked nodes, each between devices that are off, settle by leakage alone, over about 10 us at tt and longer
# cold; VCM's current, mostly the input pair's gate leakage through the reset top plates, follows the tail node
# and is within 0.3 % of its level 40 us into the stop at tt.
STANDBY_SETTLE_PERIODS = 96
STEP_EDGES = 40                     # the step-control edges after each rise of CLK, one a nanosecond
CLOCK_EDGE_NS = 5
PERIODS = re.compile(r"(?im)^\.param\s+(ts0|tconv)\s*=\s*\{(\d+)\*tclk\}")
TRAN = re.compile(r"(?im)^(\.tran\s+\S+\s+\{ts0 \+ \(nconv-1\)\*tconv \+ (\d+)\*tclk)\}")
CLOCK = re.compile(r"(?im)^(vclk\s+\S+\s+\S+\s+)pulse\(.*\)[ \t]*$")
STEP_CONTROL = re.compile(r"(?ims)^(vstep\s+\S+\s+\S+\s+)pwl\(.*?\)\s*r=0[ \t]*$")
SINE_START = re.compile(r"(?im)^(\.param\s+tsine\s*=\s*\{)([^}]*)\}")
CHANGE = re.compile(r"(?im)^\.param\s+tchg\s*=.*$")
CONTROL_END = re.compile(r"(?im)^\.endc\s*$")
# ngspice's line for a meas avg: 'name = value from= t0 to= t1'
AVERAGE = re.compile(r"(?im)^\s*(standby_\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")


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


def staircase(inputs, sign, stop_after=None):
    """PWL points of one side's DC staircase: each input from 6 periods after the previous sampling instant, and
    the steps after sampling instant stop_after and later moved on by the clock's stop, tstop."""
    if not inputs:
        return "pwl(0 0 1 0)"
    half = [f"{sign * v / 2:.12g}" for v in inputs]

    def after(k):
        return f"tchg+{k}*tconv" + ("+tstop" if stop_after is not None and k >= stop_after else "")
    points = [f"0 {half[0]}"]
    for k in range(1, len(inputs)):
        points.append(f"{{{after(k - 1)}}} {half[k - 1]} {{{after(k - 1)}+5n}} {half[k]}")
    last = len(inputs) - 1
    points.append(f"{{{after(last)}}} {half[-1]} {{{after(last)}+5n}} 0")
    return "pwl(" + "\n+ ".join(points) + ")"


def set_parameter(deck, name, value):
    deck, count = re.subn(rf"(?im)^\.param {name}\s*=\s*\S+", f".param {name} = {value}", deck)
    if count != 1:
        raise BenchError(f"{DECK} sets no .param {name}")
    return deck


def part_deck(header, netlist, dc_inputs=(), sine_first=0, sine_count=0, title=None, stop_after=None):
    """The convert deck on the given DC inputs alone and then sine samples sine_first.. of the whole deck's eight,
    from power-up, as a deck text for model.spice.Deck (stop_after: see staircase)."""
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
        return match[1] + staircase(dc_inputs, 1 if match[2].lower() == "p" else -1, stop_after)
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


def substitute(pattern, replacement, deck, what):
    deck, count = pattern.subn(replacement, deck, count=1)
    if count != 1:
        raise BenchError(f"{DECK} has no {what}")
    return deck


def at(periods, stopped, ns=0):
    """A time of the restart deck: periods of CLK, the stop where stopped, and ns nanoseconds."""
    return "{" + f"{periods:g}*tclk" + ("+tstop" if stopped else "") + (f"+{ns}n" if ns else "") + "}"


def rises(deck, conversions, before, stop_periods):
    """CLK's rises as (periods, stopped) from the period of the first sampling instant (ts0), the conversion's
    length (tconv) and the deck's stop time: each period's rise half a period after its start, the rises from the
    falling edge at which conversion before-1 ends (EOC rises) on held back by the stop."""
    found = dict((name.lower(), int(value)) for name, value in PERIODS.findall(deck))
    tran = TRAN.search(deck)
    if sorted(found) != ["tconv", "ts0"] or not tran:
        raise BenchError(f"{DECK} gives ts0, tconv or the end of its transient in no form of whole periods")
    stop = found["ts0"] + 10 + (before - 1) * found["tconv"]
    end = found["ts0"] + (conversions - 1) * found["tconv"] + int(tran[2])
    return [(n + 0.5, n >= stop) for n in range(end)], stop


def clock_source(edges):
    points = ["0 0"]
    for periods, stopped in edges:
        points.append(f"{at(periods, stopped)} 0 {at(periods, stopped, CLOCK_EDGE_NS)} {{vdd}} "
                      f"{at(periods + 0.5, stopped)} {{vdd}} {at(periods + 0.5, stopped, CLOCK_EDGE_NS)} 0")
    return "pwl(" + "\n+ ".join(points) + ")"


def step_source(edges):
    points = ["0 0"]
    for periods, stopped in edges:
        points.append(" ".join([f"{at(periods, stopped)} 0"] + [f"{at(periods, stopped, k)} {k % 2}"
                                                                for k in range(1, STEP_EDGES + 1)]))
    return "pwl(" + "\n+ ".join(points) + ")"


def restart_deck(header, netlist, inputs=RESTART_DC, before=RESTART_BEFORE, stop_periods=STOP_PERIODS,
                 settle_periods=STANDBY_SETTLE_PERIODS):
    """The convert deck on the DC inputs alone, CLK held low for stop_periods from the falling edge at which
    conversion before-1 ends, and the analog supplies' mean currents over the stop after its first
    settle_periods."""
    if not 1 <= before < len(inputs):
        raise BenchError(f"a restart part of {len(inputs)} conversions cannot stop after {before}")
    if not 0 < settle_periods < stop_periods:
        raise BenchError(f"a settling time of {settle_periods} periods leaves no window in a stop of {stop_periods}")
    deck = part_deck(header, netlist, inputs, title=f"sar_adc convert: {before} DC inputs, CLK held low for "
                                                   f"{stop_periods} periods in R, then {len(inputs) - before} more",
                     stop_after=before)
    edges, stop = rises(deck, len(inputs), before, stop_periods)
    times = (f".param tstop = {{{stop_periods}*tclk}}     $ CLK held low in the R after conversion {before - 1}\n"
             f".csparam standby_from = {{{stop + settle_periods}*tclk}}\n"
             f".csparam standby_mid = {{{stop}*tclk+({settle_periods}*tclk+tstop)/2}}\n"
             f".csparam standby_to = {{{stop}*tclk+tstop}}")
    deck = substitute(CHANGE, lambda m: f"{m[0]}\n{times}", deck, ".param tchg")
    deck = substitute(SINE_START, lambda m: f"{m[1]}{m[2]} + tstop}}", deck, ".param tsine")
    deck = substitute(TRAN, lambda m: f"{m[1]} + tstop}}", deck, "transient of ts0, nconv and tconv")
    deck = substitute(CLOCK, lambda m: m[1] + clock_source(edges), deck, "clock source vclk")
    deck = substitute(STEP_CONTROL, lambda m: m[1] + step_source(edges), deck, "step-control source vstep")
    return substitute(CONTROL_END, lambda m: standby_lines(before) + m[0], deck, ".endc")


def standby_lines(before):
    return f"""* standby: the supplies with CLK held low in R
meas tran standby_start when v(eoc)=$&half rise={before}
echo "tclk_s = $&tclk_s"
meas tran standby_idda avg i(vdda) from=$&standby_from to=$&standby_to
meas tran standby_iref avg i(vvref) from=$&standby_from to=$&standby_to
meas tran standby_icm avg icm_abs from=$&standby_from to=$&standby_to
meas tran standby_idda_early avg i(vdda) from=$&standby_from to=$&standby_mid
meas tran standby_idda_late avg i(vdda) from=$&standby_mid to=$&standby_to
meas tran standby_icm_early avg icm_abs from=$&standby_from to=$&standby_mid
meas tran standby_icm_late avg icm_abs from=$&standby_mid to=$&standby_to
echo "standby_vdda_v = $&vdda_v"
echo "standby_vref_v = $&vref_v"
echo "standby_vcm_v = $&vcm_v"
"""


@dataclasses.dataclass
class Restart:
    vin_before: float
    code_before: int
    vin: float                  # the first conversion after the restart
    code: int
    current_na: dict            # VDDA, VREF and VCM (mean |I|), as drawn from each supply
    power_uw: float
    window_s: tuple
    start_s: float              # EOC's rise, at which the stop starts
    halves_na: dict             # the VDDA and VCM currents over each half of the window


def averages(log):
    """The standby meas avg lines as {name: (value, from, to)}; a garbled one fails."""
    found = {}
    for name, value, start, stop in AVERAGE.findall(log):
        try:
            found[name.lower()] = (float(value), float(start), float(stop))
        except ValueError:
            raise BenchError(f"the restart part printed {name} = {value} from {start} to {stop}") from None
    return found


def read_restart(log, inputs=RESTART_DC, before=RESTART_BEFORE, stop_periods=STOP_PERIODS,
                 settle_periods=STANDBY_SETTLE_PERIODS):
    """The restart part's codes and standby figures. It fails where the part printed other inputs or counts than
    it was given, where the conversion after the stop came at another time than the stop puts it, and where a
    window of the standby means is not the one that the stop gives (the settling left out, ending before CLK's
    next rise)."""
    dc_vin, codes, times, _ = conversions(log)
    if len(dc_vin) != len(inputs) or len(codes) != len(inputs):
        raise BenchError(f"the restart part of {len(inputs)} DC inputs printed {len(dc_vin)} DC inputs and "
                         f"{len(codes)} codes")
    if not np.allclose(dc_vin, inputs, rtol=0, atol=1e-6):
        raise BenchError(f"the restart part sampled {dc_vin}, not its inputs {list(inputs)}")
    found, means = values(log), averages(log)
    for name in ("tclk_s", "standby_start", "standby_vdda_v", "standby_vref_v", "standby_vcm_v"):
        figure(found, name, "restart")
    tclk, start = found["tclk_s"], found["standby_start"]
    if not tclk > 0:
        raise BenchError(f"the restart part printed a clock period of {tclk}")
    gap = (times[before] - times[before - 1]) / tclk
    if abs(gap - (12 + stop_periods)) > 0.05:
        raise BenchError(f"the restart part sampled {gap:.3f} periods after the conversion before the stop, "
                         f"not {12 + stop_periods}")
    if abs((times[before] - start) / tclk - (2 + stop_periods)) > 0.05:
        raise BenchError("the stop did not start where EOC rose before the conversion after it")
    window = (start + settle_periods * tclk, start + stop_periods * tclk)
    middle = (window[0] + window[1]) / 2
    expected = {"standby_idda": window, "standby_iref": window, "standby_icm": window,
                "standby_idda_early": (window[0], middle), "standby_idda_late": (middle, window[1]),
                "standby_icm_early": (window[0], middle), "standby_icm_late": (middle, window[1])}
    for name, (low, high) in expected.items():
        if name not in means:
            raise BenchError(f"the restart part printed no {name} over a window")
        _, t0, t1 = means[name]
        if abs(t0 - low) > tclk / 4 or abs(t1 - high) > tclk / 4:
            raise BenchError(f"the restart part took {name} from {t0:.4g} to {t1:.4g} s, not over "
                             f"{low:.4g} to {high:.4g} s of the stop")
    for name in ("standby_icm", "standby_icm_early", "standby_icm_late"):
        if means[name][0] < 0:
            raise BenchError(f"the restart part printed a mean |I| of VCM below zero, {name} = {means[name][0]}")
    current = {"vdda": -means["standby_idda"][0] * 1e9, "vref": -means["standby_iref"][0] * 1e9,
               "vcm": means["standby_icm"][0] * 1e9}
    power = (found["standby_vdda_v"] * current["vdda"] + found["standby_vref_v"] * current["vref"]
             + found["standby_vcm_v"] * current["vcm"]) * 1e-3
    halves = {"vdda": (-means["standby_idda_early"][0] * 1e9, -means["standby_idda_late"][0] * 1e9),
              "vcm": (means["standby_icm_early"][0] * 1e9, means["standby_icm_late"][0] * 1e9)}
    return Restart(dc_vin[before - 1], int(codes[before - 1]), dc_vin[before], int(codes[before]), current, power,
                   (means["standby_idda"][1], means["standby_idda"][2]), start, halves)


def restart_error(dc_vin, dc_code, vin, code):
    """|code + 0.5 - line(vin)| in LSB against the endpoint-fit line of the DC codes, as dc_err_lsb."""
    return abs(code + 0.5 - float(endpoint_line(dc_vin, dc_code)(vin)))


def restart_report(restart, error, model_code, stop_periods=STOP_PERIODS):
    window_us = [(t - restart.start_s) * 1e6 for t in restart.window_s]
    halves = restart.halves_na
    lines = [f"# restart: vin {restart.vin_before:+.6f} V before the stop, code {restart.code_before}; "
             f"vin {restart.vin:+.6f} V after it, code {restart.code}, model {model_code}",
             f"restart_code_before = {restart.code_before}",
             f"restart_code_after = {restart.code}",
             f"restart_err_lsb = {error:.6g}",
             f"# standby: CLK held low for {stop_periods} periods in R, means from {window_us[0]:.2f} to "
             f"{window_us[1]:.2f} us into the stop; over its first and second half VDDA "
             f"{halves['vdda'][0]:.6g} and {halves['vdda'][1]:.6g} nA, VCM {halves['vcm'][0]:.6g} and "
             f"{halves['vcm'][1]:.6g} nA"]
    for name in ("vdda", "vref", "vcm"):
        lines.append(f"standby_{name}_na = {restart.current_na[name]:.6g}")
    lines.append(f"standby_current_na = {sum(restart.current_na.values()):.6g}")
    lines.append(f"standby_uw = {restart.power_uw:.6g}")
    return "\n".join(lines)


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
            if not args.sweep:
                decks.append(Deck(restart_deck(header, netlist), f"convert_{len(parts)}", folder))
            model, _, _ = blocks.converter(header, netlist, folder, vstep, temperature, noise=False, beside=True)
            results, failures = collect(decks, parts)
            restart = None
            if not args.sweep:
                try:
                    restart = read_restart(decks[-1].result())
                except (BenchError, AnalysisError) as error:
                    failures.append((len(parts), f"the restart part: {error}"))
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
            raise BenchError(f"{len(failures)} of {len(parts) + 1} parts failed: {failures[0][1]}")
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
        if restart is not None:
            error = restart_error(whole.dc_vin, whole.dc_code, restart.vin, restart.code)
            print(restart_report(restart, error, int(model.convert(np.array([restart.vin]), noisy=False)[0])))
        if failures:
            return 1
    except (BenchError, AnalysisError, NetlistError, ModelError, ValueError) as error:
        print(f"error: convert: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
