"""The model bench: SNDR, DNL and INL of the converter at one corner, from its block decks at that corner.

The nominal converter comes from the block decks (model.blocks). Then DRAWS fixed-seed draws, each of every unit
capacitor of both arrays (sigma: the kit's MIM matching figure at the unit's area) and of the comparator's offset
(sigma OFFSET_SIGMA_V, the specification's bound on it, about the deck's systematic offset). Each draw converts a
coherent record of a -1 dBFS sine with kT/C and comparator noise, and a noiseless ramp for DNL and INL.
    sndr_db = the worst draw's SNDR (an estimate)     dnl_lsb, inl_lsb = the worst magnitudes over the draws
Each noise term is printed beside sndr_db, input-referred in mV rms:
    quantisation   LSB / sqrt(12)
    sampling       the fitted transfer's distortion: the error of the nominal converter, noiseless, above that of
                   the same converter with a straight-line transfer of the same gain and offset
    dac_mismatch   the worst draw's noiseless error above the nominal converter's
    comparator     the comp_noise estimate at the top plates, referred to the input
    memory         the comparator's memory of the bit steps: the error of the nominal converter, noiseless, above
                   that of the same converter without it
    ktc            sqrt(2 k T / C_total), referred to the input
Where a difference of error powers is below zero (a draw that happens to cancel some quantisation error) the term
is printed as 0. The worst draw's spectrum and the worst-DNL draw's DNL and INL are written to spectrum.csv and
linearity.csv in the run's folder.
"""

import argparse
import dataclasses
import os
import re
import sys

import numpy as np

from . import LSB_V, blocks, sar
from .netlist import NetlistError
from .spice import BenchError, corner_parameter, signoff_environment

DRAWS = 16
OFFSET_SIGMA_V = 5e-3
RECORD_LENGTH = 8192
NOISE_SEED = 1000


@dataclasses.dataclass
class Draw:
    seed: int
    converter: sar.Converter
    spectrum: sar.Spectrum
    linearity: sar.Linearity


def frequency(text):
    match = re.fullmatch(r"\s*(\d*\.?\d+(?:e[-+]?\d+)?)\s*(k|meg|)\s*(?:hz)?\s*", text, re.I)
    if not match:
        raise ValueError(f"not a frequency: {text!r}")
    value = float(match[1]) * {"k": 1e3, "meg": 1e6, "": 1.0}[match[2].lower()]
    if value <= 0:
        raise ValueError(f"the input frequency must be above 0, got {text!r}")
    return value


def draw(nominal, seed, sigma_unit, record):
    rng = np.random.default_rng(seed)
    drawn = sar.draw_mismatch(nominal, sigma_unit, rng)
    drawn = dataclasses.replace(drawn, offset=nominal.offset + rng.normal(0.0, OFFSET_SIGMA_V))
    codes = drawn.convert(record.vin(), np.random.default_rng(NOISE_SEED + seed))
    return Draw(seed, drawn, sar.spectrum(codes, record.cycles), sar.linearity(drawn))


def worst(items, key, highest=True):
    """The item whose key is highest (or lowest); the first such where two are equal."""
    if not items:
        raise ValueError("no items to pick from")
    pick = items[0]
    for item in items[1:]:
        if (key(item) > key(pick)) if highest else (key(item) < key(pick)):
            pick = item
    return pick


def error_mv(converter, record):
    """Noiseless error of the record, input-referred in mV rms."""
    codes = converter.convert(record.vin(), noisy=False)
    return sar.spectrum(codes, record.cycles).error_rms_lsb * LSB_V * 1e3


def above(total, base):
    return float(np.sqrt(max(total ** 2 - base ** 2, 0.0)))


def noise_terms(nominal, worst_draw, record):
    straight = np.polynomial.Polynomial(nominal.transfer.coef[:2] if len(nominal.transfer.coef) > 1 else [0, 1])
    nominal_mv = error_mv(nominal, record)
    straight_mv = error_mv(dataclasses.replace(nominal, transfer=straight), record)
    drawn_mv = error_mv(dataclasses.replace(worst_draw.converter, offset=nominal.offset), record)
    without_memory_mv = error_mv(dataclasses.replace(nominal, memory_down=None, memory_up=None), record)
    return {
        "quantisation": LSB_V / np.sqrt(12) * 1e3,
        "sampling": above(nominal_mv, straight_mv),
        "dac_mismatch": above(drawn_mv, nominal_mv),
        "comparator": nominal.noise / nominal.attenuation * 1e3,
        "memory": above(nominal_mv, without_memory_mv),
        "ktc": nominal.ktc_rms * 1e3,
    }


def write_csv(folder, spectrum, linearity, record):
    bins = np.arange(spectrum.power_dbfs.size)
    with open(folder / "spectrum.csv", "w") as out:
        out.write("bin,freq_hz,power_dbfs\n")
        for b, p in zip(bins, spectrum.power_dbfs):
            out.write(f"{b},{b * record.fs / record.length:.4f},{p:.3f}\n")
    with open(folder / "linearity.csv", "w") as out:
        out.write("code,dnl_lsb,inl_lsb\n")
        for code in range(1, sar.CODES - 1):
            out.write(f"{code},{linearity.dnl[code - 1]:.5f},{linearity.inl[code - 1]:.5f}\n")


def report(nominal, hold, residual, sigma_unit, record, draws, terms):
    print(f"# block figures: C_0 {nominal.p.bits[0] * 1e15:.4f} fF, C_array {nominal.p.array * 1e12:.4f} pF, "
          f"attenuation {nominal.attenuation:.5f} (C_total {nominal.c_total * 1e12:.4f} pF), "
          f"comparator offset {-nominal.offset * 1e3:+.4f} mV (the input at which its decision turns), "
          f"noise {nominal.noise * 1e3:.4f} mV rms (estimate)")
    print(f"# comparator memory of a step, TOPP down / up: " + ", ".join(
        f"bit {bit} {nominal.memory_down[bit] * 1e3:+.5f} / {nominal.memory_up[bit] * 1e3:+.5f} mV"
        for bit in blocks.MEMORY_BITS) + f" (bits below {min(blocks.MEMORY_BITS)} scaled by their steps)")
    coef = ", ".join(f"{c:+.6g}" for c in nominal.transfer.coef)
    print(f"# sampling transfer x(vin), powers 0 up: {coef}; fit residual {residual / LSB_V:.4f} LSB rms over "
          f"{hold.vin.size} points")
    for v, h, c, r in zip(hold.vin, hold.held, hold.code, hold.residue):
        print(f"#   vin {v:+.4f} V  held {h:+.6f} V  code {c:4d}  residue {r * 1e3:+.4f} mV")
    plain = sar.spectrum(nominal.convert(record.vin(), noisy=False), record.cycles)
    plain_linearity = sar.linearity(nominal)
    print(f"# nominal converter, no noise and no mismatch: sndr {plain.sndr_db:.2f} dB, dnl {plain_linearity.dnl_lsb:.3f} "
          f"LSB, inl {plain_linearity.inl_lsb:.3f} LSB")
    print(f"# unit capacitor sigma {sigma_unit * 100:.4f} % (1 % / sqrt(W L um^2), the kit's MIM matching figure)")
    print(f"# record: {record.length} samples at {record.fs / 1e3:.0f} kS/s, input bin {record.cycles} "
          f"({record.fin:.2f} Hz), -1 dBFS, coherent, no window")
    for d in draws:
        print(f"# draw seed {d.seed:2d}: sndr {d.spectrum.sndr_db:.2f} dB, dnl {d.linearity.dnl_lsb:.3f} LSB, "
              f"inl {d.linearity.inl_lsb:.3f} LSB, offset {-d.converter.offset * 1e3:+.2f} mV, "
              f"missing codes {d.linearity.missing}")
    low = worst(draws, lambda d: d.spectrum.sndr_db, highest=False)
    dnl = worst(draws, lambda d: d.linearity.dnl_lsb)
    inl = worst(draws, lambda d: d.linearity.inl_lsb)
    print(f"# worst draws: sndr seed {low.seed}, dnl seed {dnl.seed}, inl seed {inl.seed}")
    print("note: sndr_db is an estimate (behavioural model from the block decks; comparator noise from .noise)")
    print(f"sndr_db = {low.spectrum.sndr_db:.3f}")
    for name, value in terms.items():
        print(f"noise_{name}_mv = {value:.4f}")
    total = record.amplitude / np.sqrt(2) / 10 ** (low.spectrum.sndr_db / 20) * 1e3
    print(f"noise_total_mv = {total:.4f}")
    print(f"dnl_lsb = {dnl.linearity.dnl_lsb:.4f}")
    print(f"inl_lsb = {inl.linearity.inl_lsb:.4f}")
    return low, dnl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fin", default=os.environ.get("MODEL_FIN", "1.1k"), help="input frequency (1.1k)")
    parser.add_argument("--order", type=int, default=3, help="order of the sampling transfer's fit (3 or more)")
    args = parser.parse_args(argv)
    try:
        record = sar.Record.near(frequency(args.fin), RECORD_LENGTH)
        header, netlist, folder = signoff_environment()
        vstep = corner_parameter("vref") - corner_parameter("vcm")
        temperature = corner_parameter("temp") + 273.15
        nominal, hold, residual = blocks.converter(header, netlist, folder, vstep, temperature, order=args.order)
        sigma_unit = blocks.unit_sigma(netlist)
        draws = [draw(nominal, seed, sigma_unit, record) for seed in range(DRAWS)]
        low = worst(draws, lambda d: d.spectrum.sndr_db, highest=False)
        terms = noise_terms(nominal, low, record)
        low, dnl = report(nominal, hold, residual, sigma_unit, record, draws, terms)
        write_csv(folder, low.spectrum, dnl.linearity, record)
    except (BenchError, NetlistError, sar.ModelError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
