"""Conversion analysis of the convert bench.

The ideal transfer is code = floor((vin + 1.0 V) / LSB), clipped to 0..1023, so a code c stands for the
continuous position x = c + 0.5 (its centre) and an ideal converter has x = vin / LSB + 512 within +-0.5.

Endpoint fit: the straight line x = a + b vin through the lowest and the highest DC input's positions.
    gain_err_pct = (b * LSB - 1) * 100          offset_lsb = a - 512        dc_err_lsb = max |x_i - line(vin_i)|
Sine samples are judged against the source delayed by one aperture delay tau, fitted (least squares, bounded to
0..100 ns) over the sine samples alone: a linear delay of the input network is no conversion error.
    code_err_lsb = max over every DC and sine sample of |x - line(vin(t_sample - tau))|
"""

import dataclasses
import math
import re

import numpy as np

from . import CODES, LSB_V, MIDSCALE

APERTURE_MAX_S = 100e-9
APERTURE_STEP_S = 0.02e-9


class AnalysisError(ValueError):
    """The input can't be analysed: missing, garbled or too short."""


@dataclasses.dataclass
class Sine:
    amp: float       # differential peak, V
    freq: float      # Hz
    t0: float        # s: the time at which the phase is zero
    offset: float = 0.0

    def __call__(self, t):
        return self.offset + self.amp * np.sin(2 * np.pi * self.freq * (np.asarray(t, float) - self.t0))


@dataclasses.dataclass
class Record:
    """What one convert run gives: DC inputs and their codes; the sine, its sampling instants and codes."""

    dc_vin: np.ndarray
    dc_code: np.ndarray
    sine: Sine = None
    sine_t: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    sine_code: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))

    def __post_init__(self):
        self.dc_vin, self.dc_code = _floats(self.dc_vin, "dc_vin"), _floats(self.dc_code, "dc_code")
        self.sine_t, self.sine_code = _floats(self.sine_t, "sine_t"), _floats(self.sine_code, "sine_code")
        if len(self.dc_vin) != len(self.dc_code) or len(self.dc_vin) < 2:
            raise AnalysisError(f"need two or more DC inputs with one code each, got {len(self.dc_vin)} and {len(self.dc_code)}")
        if np.ptp(self.dc_vin) <= 0:
            raise AnalysisError("the DC inputs are all equal, so no line can be fitted")
        if len(self.sine_t) != len(self.sine_code) or (len(self.sine_t) > 0) != (self.sine is not None):
            raise AnalysisError("sine samples need the sine and one time and one code each")
        for name, codes in (("dc_code", self.dc_code), ("sine_code", self.sine_code)):
            if np.any((codes < 0) | (codes > CODES - 1) | (codes != np.round(codes))):
                raise AnalysisError(f"{name} holds a value that is no code 0..{CODES - 1}")


def _floats(values, name):
    array = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(array)):
        raise AnalysisError(f"{name} holds a value that is not a finite number")
    return array


def ideal_code(vin):
    """The ideal converter's code for a differential input in volts."""
    return np.clip(np.floor((np.asarray(vin, float) + 1.0) / LSB_V), 0, CODES - 1).astype(int)


@dataclasses.dataclass
class Line:
    a: float   # position at vin = 0, in codes
    b: float   # codes per volt

    def __call__(self, vin):
        return self.a + self.b * np.asarray(vin, float)

    @property
    def gain_err_pct(self):
        return (self.b * LSB_V - 1) * 100

    @property
    def offset_lsb(self):
        return self.a - MIDSCALE


def endpoint_line(vin, code):
    """The line through the positions (code centres) of the lowest and the highest input."""
    vin, code = _floats(vin, "vin"), _floats(code, "code")
    low, high = int(np.argmin(vin)), int(np.argmax(vin))
    if vin[high] == vin[low]:
        raise AnalysisError("the endpoints have the same input")
    b = (code[high] - code[low]) / (vin[high] - vin[low])
    return Line(code[low] + 0.5 - b * vin[low], b)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise AnalysisError("no errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def sine_errors(record, line, aperture_s):
    """Position error of each sine sample against the source delayed by aperture_s."""
    return record.sine_code + 0.5 - line(record.sine(record.sine_t - aperture_s))


def fit_aperture(record, line):
    """The delay in 0..100 ns that minimises the squared sine errors (a grid, then the best point)."""
    delays = np.arange(0.0, APERTURE_MAX_S + APERTURE_STEP_S / 2, APERTURE_STEP_S)
    cost = [float(np.sum(sine_errors(record, line, tau) ** 2)) for tau in delays]
    return float(delays[int(np.argmin(cost))])


@dataclasses.dataclass
class Figures:
    dc_err_lsb: float
    code_err_lsb: float
    aperture_ns: float
    gain_err_pct: float
    offset_lsb: float


def analyse(record, aperture_s=None):
    """The convert figures. aperture_s fixes the delay instead of fitting it (for tests of the fit)."""
    line = endpoint_line(record.dc_vin, record.dc_code)
    dc = record.dc_code + 0.5 - line(record.dc_vin)
    errors = list(dc)
    tau = float("nan")
    if len(record.sine_t):
        tau = fit_aperture(record, line) if aperture_s is None else aperture_s
        errors += list(sine_errors(record, line, tau))
    return Figures(abs(worst(dc)), abs(worst(errors)), tau * 1e9, line.gain_err_pct, line.offset_lsb)


# ---- Reading what the convert deck printed ------------------------------------------------------------------

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(text):
    """name = number lines of an ngspice log, the last of each name."""
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def conversions(text):
    """What a convert log printed, as (dc_vin, codes, times, sine): the DC inputs dc_vin_K of its first n_dc
    conversions, then code_K and tsmp_K of every conversion, and the sine (None where it printed no sine sample)."""
    complaint = re.search(r"(?m)^error: .*$", text)
    if complaint:
        raise AnalysisError(f"the convert deck reported: {complaint[0]}")
    values = read_values(text)
    try:
        n_dc, n_sine = int(values["n_dc"]), int(values["n_sine"])
        dc_vin = [values[f"dc_vin_{k}"] for k in range(n_dc)]
        codes = [values[f"code_{k}"] for k in range(n_dc + n_sine)]
        times = [values[f"tsmp_{k}"] for k in range(n_dc + n_sine)]
        sine = Sine(values["sine_amp"], values["sine_freq"], values["sine_t0"]) if n_sine else None
    except KeyError as missing:
        raise AnalysisError(f"the convert log lacks {missing.args[0]}") from None
    return dc_vin, codes, times, sine


def record_from_log(text):
    """The Record that the convert deck printed: dc_vin_K, code_K, tsmp_K for each conversion K, and the sine."""
    dc_vin, codes, times, sine = conversions(text)
    n_dc = len(dc_vin)
    return Record(dc_vin, codes[:n_dc], sine, times[n_dc:], codes[n_dc:])


def report(record, figures):
    """The codes against ideal, one line each, and the figures as name = number."""
    line = endpoint_line(record.dc_vin, record.dc_code)
    rows = [("dc", v, c) for v, c in zip(record.dc_vin, record.dc_code)]
    if len(record.sine_t):
        tau = figures.aperture_ns * 1e-9
        rows += [("sine", float(record.sine(t - tau)), c) for t, c in zip(record.sine_t, record.sine_code)]
    out = ["# kind  vin_V      code  ideal  code-ideal  err_vs_fit_lsb"]
    for kind, v, c in rows:
        out.append(f"# {kind:<5} {v:+.6f} {int(c):5d} {int(ideal_code(v)):6d} {int(c) - int(ideal_code(v)):+6d}"
                   f"      {c + 0.5 - float(line(v)):+.3f}")
    for name, value in dataclasses.asdict(figures).items():
        if math.isfinite(value):
            out.append(f"{name} = {value:.6g}")
    return "\n".join(out)


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="Figures of a convert run from its ngspice log.")
    parser.add_argument("log", help="the convert deck's log (run.log)")
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as handle:
            record = record_from_log(handle.read())
        figures = analyse(record)
    except (OSError, AnalysisError) as error:
        print(f"error: convert analysis: {error}", file=sys.stderr)
        return 2
    if not math.isfinite(figures.code_err_lsb):
        print("error: convert analysis gave no finite figure", file=sys.stderr)
        return 2
    print(report(record, figures))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
