"""DNL and INL of the converter that a side's bit weights make, from the dac_bitstep bench.

The bench prints C_0 (c0_ff), the ratios C_k / C_0 (ratio1 .. ratio8) and the top plate's whole capacitance
(c_top_ff). Both sides take these bit capacitors and the dummy of one unit C_0; with no other error (a straight
sampling transfer, no offset, no noise) the converter's codes over a fine ramp give each code's width and each
transition (model.sar.linearity):
    dnl_lsb = max |width_k / mean width - 1|          over codes 1 .. 1022
    inl_lsb = max |transition_k - endpoint line_k|     over transitions 1 .. 1023, in mean widths
The array is C_array = sum C_k + C_0; what the top plate holds beside it is its parasitic capacitance to the AC
grounds, c_top_par_ff = c_top_ff - C_array, printed also in percent of C_array (the converter's gain grows with it).
"""

import sys

import numpy as np

from . import sar
from .blocks import read_bitstep
from .spice import BenchError, figure, values

RAMP_POINTS_PER_LSB = 256


def linearity(side):
    """The sar.Linearity of a converter whose both sides are `side`."""
    converter = sar.Converter(side, side, np.polynomial.Polynomial([0.0, 1.0]))
    return sar.linearity(converter, points_per_lsb=RAMP_POINTS_PER_LSB)


def figures(log):
    """The bench's figures and the DNL, INL and top-plate parasitic of its bit weights."""
    side = read_bitstep(log)
    c_top = figure(values(log), "c_top_ff", "dac_bitstep") * 1e-15
    if not c_top > side.array:
        raise BenchError(f"the top plate's capacitance {c_top * 1e15:.4g} fF is no more than the array's "
                         f"{side.array * 1e15:.4g} fF")
    found = linearity(side)
    parasitic = c_top - side.array
    return {"dnl_lsb": found.dnl_lsb, "inl_lsb": found.inl_lsb, "missing_codes": found.missing,
            "c_array_ff": side.array * 1e15, "c_top_par_ff": parasitic * 1e15,
            "c_top_par_pct": 100 * parasitic / side.array}


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="DNL and INL of a dac_bitstep run's bit weights.")
    parser.add_argument("log", help="the dac_bitstep deck's log (run.log)")
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as handle:
            found = figures(handle.read())
    except (OSError, BenchError, sar.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
