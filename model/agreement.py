"""The agreement bench: the model's DC codes against the transistors' at one corner.

The convert deck (sar_core on transistors, the comparator as signoff simulates it, the controller through d_cosim)
runs its twelve DC conversions alone, in three runs at once of four inputs each: the run of part j sets the deck's
first four inputs vd0..vd3 to its inputs vd(4j)..vd(4j+3), so each part starts from power-up and its inputs follow
one another as in the whole deck. The model of this corner (model.blocks: the same block decks as the model bench,
with no noise and no mismatch, the comparator's systematic offset included) converts the inputs that the deck
printed at its sampling instants. The block decks run while the convert decks do.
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
PARTS = 3
# a DC input of the convert deck: '.param vdK = V' or a continuation line '+ vdK = V'
DC_INPUT = re.compile(r"(?im)^((?:\.param|\+)\s+vd(\d+)\s*=\s*)([-+0-9.eE]+)")


def dc_inputs(deck):
    """The deck's DC inputs vd0..vd11 in volts; a missing, doubled or garbled one fails."""
    found = {}
    for _, index, value in DC_INPUT.findall(deck):
        if int(index) in found:
            raise BenchError(f"benches/convert.sp sets vd{index} twice")
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise BenchError(f"benches/convert.sp sets vd{index} to {value!r}") from None
    if sorted(found) != list(range(DC_CONVERSIONS)):
        raise BenchError(f"benches/convert.sp sets the DC inputs {sorted(found)}, not vd0..vd{DC_CONVERSIONS - 1}")
    return [found[k] for k in range(DC_CONVERSIONS)]


def convert_deck(header, netlist, first=0, conversions=DC_CONVERSIONS):
    """The convert deck on its DC inputs first .. first + conversions - 1 alone: they become vd0.., and nconv
    the count."""
    deck = plain_deck("benches/convert.sp", header, netlist,
                      f"sar_adc convert, DC conversions {first} to {first + conversions - 1} alone")
    deck, count = re.subn(r"(?im)^\.param nconv\s*=\s*\d+", f".param nconv = {conversions}", deck)
    if count != 1:
        raise BenchError("benches/convert.sp sets no .param nconv")
    inputs = dc_inputs(deck)
    if first < 0 or conversions < 1 or first + conversions > DC_CONVERSIONS:
        raise BenchError(f"no DC conversions {first} to {first + conversions - 1} in benches/convert.sp")
    def moved(match):
        index = int(match[2])
        return match[1] + (repr(inputs[first + index]) if index < conversions else match[3])
    return DC_INPUT.sub(moved, deck)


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
        size = DC_CONVERSIONS // PARTS
        parts = []
        try:
            for part in range(PARTS):
                parts.append(Deck(convert_deck(header, netlist, part*size, size), f"convert_{part}", folder,
                                  beside=part > 0))
            model, _, _ = blocks.converter(header, netlist, folder, vstep, temperature, noise=False, beside=True)
            dc_vin, dc_code = [], []
            for deck in parts:
                record = record_from_log(deck.result())
                if len(record.dc_vin) != size:
                    raise BenchError(f"the {deck.name} deck printed {len(record.dc_vin)} DC conversions, not {size}")
                dc_vin += list(record.dc_vin)
                dc_code += list(record.dc_code)
        finally:
            for deck in parts:
                deck.stop()
        model_codes = model.convert(np.array(dc_vin), noisy=False)
        deck_codes = np.rint(dc_code).astype(int)
        for vin, ours, theirs in zip(dc_vin, model_codes, deck_codes):
            print(f"# vin {vin:+.6f} V  transistors {theirs:4d}  model {ours:4d}  difference {ours - theirs:+d}")
        print(f"code_diff_lsb = {code_diff(model_codes, deck_codes)}")
    except (BenchError, AnalysisError, NetlistError, ModelError, ValueError) as error:
        print(f"error: agreement: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
