"""The agreement bench: the model's DC codes against the transistors' at one corner.

The convert deck (sar_core on transistors, the comparator as signoff simulates it, the controller through d_cosim)
runs its twelve DC conversions alone; the model of this corner (model.blocks: the same block decks as the model
bench, with no noise and no mismatch, the comparator's systematic offset included) converts the inputs that the
deck printed at its sampling instants. The block decks run while the convert deck does.
    code_diff_lsb = max over the twelve of |code_model - code_transistors|
"""

import re
import sys

import numpy as np

from . import blocks
from .codes import AnalysisError, record_from_log
from .netlist import NetlistError
from .sar import ModelError
from .spice import BenchError, Deck, corner_parameter, plain_deck, signoff_environment

DC_CONVERSIONS = 12


def convert_deck(header, netlist, conversions=DC_CONVERSIONS):
    deck = plain_deck("benches/convert.sp", header, netlist, "sar_adc convert, DC conversions alone")
    deck, count = re.subn(r"(?im)^\.param nconv\s*=\s*\d+", f".param nconv = {conversions}", deck)
    if count != 1:
        raise BenchError("benches/convert.sp sets no .param nconv")
    return deck


def code_diff(model_codes, deck_codes):
    model_codes, deck_codes = np.asarray(model_codes), np.asarray(deck_codes)
    if model_codes.shape != deck_codes.shape or model_codes.size == 0:
        raise ValueError("the model and the deck give different numbers of codes")
    return int(np.max(np.abs(model_codes - deck_codes)))


def main(argv=None):
    try:
        header, netlist, folder = signoff_environment()
        vstep = corner_parameter("vref") - corner_parameter("vcm")
        temperature = corner_parameter("temp") + 273.15
        convert = Deck(convert_deck(header, netlist), "convert", folder)
        try:
            model, _, _ = blocks.converter(header, netlist, folder, vstep, temperature, noise=False)
        except BaseException:
            convert.stop()
            raise
        record = record_from_log(convert.result())
        if len(record.dc_vin) != DC_CONVERSIONS:
            raise BenchError(f"the convert deck printed {len(record.dc_vin)} DC conversions, not {DC_CONVERSIONS}")
        model_codes = model.convert(np.array(record.dc_vin), noisy=False)
        deck_codes = np.rint(record.dc_code).astype(int)
        for vin, ours, theirs in zip(record.dc_vin, model_codes, deck_codes):
            print(f"# vin {vin:+.6f} V  transistors {theirs:4d}  model {ours:4d}  difference {ours - theirs:+d}")
        print(f"code_diff_lsb = {code_diff(model_codes, deck_codes)}")
    except (BenchError, AnalysisError, NetlistError, ModelError, ValueError) as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
