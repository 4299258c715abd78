"""Delay gain of the comparator's VCDC from the comp_delay bench.

The bench prints, for each step K of n_points, the differential input vin_mv_K and the delay difference
tdiff_ps_K (AN's rise minus AP's, positive when INP > INN). The gain is the least-squares slope of tdiff over
the steps within +-2 mV:
    delay_gain_ps_per_mv = sum((v - mean v)(t - mean t)) / sum((v - mean v)^2)
"""

import dataclasses
import math
import re
import sys

import numpy as np

FIT_SPAN_MV = 2.0

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DelayError(ValueError):
    """The bench's log can't be read: missing, garbled or too short."""


@dataclasses.dataclass
class Sweep:
    vin_mv: np.ndarray
    tdiff_ps: np.ndarray


def read_sweep(text):
    """The steps that the bench printed, in input order; every step must have both numbers."""
    if re.search(r"(?m)^comp_delay: ", text):
        raise DelayError("the bench reported a failed measure")
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if name == "n_points" or re.fullmatch(r"(vin_mv|tdiff_ps)_\d+", name):
            try:
                number = float(value)
            except ValueError:
                raise DelayError(f"{name} is no number: {value!r}") from None
            if not math.isfinite(number):
                raise DelayError(f"{name} is not finite")
            values[name] = number
    if "n_points" not in values:
        raise DelayError("the log has no n_points, so the sweep did not finish")
    count = values["n_points"]
    if count != int(count) or count < 1:
        raise DelayError(f"n_points is {count}")
    try:
        vin = [values[f"vin_mv_{k}"] for k in range(int(count))]
        tdiff = [values[f"tdiff_ps_{k}"] for k in range(int(count))]
    except KeyError as missing:
        raise DelayError(f"the log lacks {missing.args[0]}") from None
    order = np.argsort(vin, kind="stable")
    return Sweep(np.asarray(vin)[order], np.asarray(tdiff)[order])


def delay_gain(sweep, span_mv=FIT_SPAN_MV):
    """Least-squares slope of tdiff against vin over |vin| <= span_mv, in ps per mV."""
    near = np.abs(sweep.vin_mv) <= span_mv + 1e-9
    vin, tdiff = sweep.vin_mv[near], sweep.tdiff_ps[near]
    if np.sum(vin > 0) < 1 or np.sum(vin < 0) < 1 or len(vin) < 3:
        raise DelayError(f"a fit over +-{span_mv:g} mV needs three or more steps on both sides of zero")
    dv = vin - vin.mean()
    return float(np.sum(dv * (tdiff - tdiff.mean())) / np.sum(dv * dv))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Delay gain of a comp_delay run from its ngspice log.")
    parser.add_argument("log", help="the comp_delay deck's log (run.log)")
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as handle:
            sweep = read_sweep(handle.read())
        gain = delay_gain(sweep)
    except (OSError, DelayError) as error:
        print(f"error: comp_delay analysis: {error}", file=sys.stderr)
        return 2
    print(f"delay_gain_ps_per_mv = {gain:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
