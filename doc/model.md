# Behavioural model: description

Status: **not built yet.** This page holds the rules that the model must follow when it is built;
its rows (model_sndr, model_agreement, model_sndr_typ, model_dnl, model_inl) stand in
signoff/pending until then. What exists of model/ today is the conversion analysis behind the
convert bench (model/codes.py), the offset extractor (model/offset.py) and the test-mode bench
(model/testmode.py).

## What it will compute

`make model FIN=1.1k` and the command bench `model` run block decks at the corner, then the
model: a 10-bit Vcm-based SAR conversion of a 1.1 kHz sine at -1 dBFS, with

- the DAC's bit weights from the bit-step deck (top-plate parasitics included), and unit-capacitor
  mismatch drawn at 1 % / sqrt(area in um^2) per unit (16 fixed seeds, the worst printed);
- the sampling transfer from the sample-and-hold deck (see the rule below);
- the comparator's offset from the comp_offset deck and its input-referred noise from the .noise
  estimate (an estimate, and marked so);
- kT/C of the array and quantisation.

It prints sndr_db (an estimate), dnl_lsb, inl_lsb, and each noise term beside sndr_db.

## Rule: the sampling transfer is a fitted curve, not a gain and an offset

An odd bow of the held voltage, k (x - x^3) with x = Vin / 0.9 V (the sampling switch's charge
injection, the input pair's voltage-dependent gate capacitance), is zero at -0.9, 0 and +0.9 V. A
model fed from those three points alone would miss its third harmonic (about 0.65 LSB for a 1 LSB
bow, enough to take SNDR from about 58 dB to about 54.5 dB at -1 dBFS). So:

1. The sample-and-hold deck (sar_sw + sar_cdac + the comparator's input as load) reads the held
   differential voltage TOPP - TOPN after SMP falls at -0.9, -0.6, -0.3, 0, +0.3, +0.6 and +0.9 V,
   and also the DAC steps that bring each back to balance.
2. The model fits held voltage against input with a polynomial of at least third order (odd and
   even terms) and applies that curve to every sample of its sine, not only its gain and offset.
3. A test of the model plants a bow that is zero at -0.9, 0 and +0.9 V and checks that sndr_db
   drops by the expected amount (and that a model using only gain and offset would not see it).
