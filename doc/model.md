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

1. The sample-and-hold deck (below) reads the held differential voltage TOPP - TOPN after SMP falls
   at thirteen inputs from -0.9 to +0.9 V, and the residue left when the DAC steps that balance each
   are set.
2. The model fits held voltage against input with a polynomial of at least third order (odd and
   even terms) and applies that curve to every sample of its sine, not only its gain and offset.
3. A test of the model plants a bow that is zero at -0.9, 0 and +0.9 V and checks that sndr_db
   drops by the expected amount (and that a model using only gain and offset would not see it).

## The sample-and-hold deck

benches/hold.sp holds sar_core (both sampling switches, both arrays, the comparator) with the
comparator's clock held low, so that the comparator loads the top plates and does nothing else. RST,
SMP, UP[8:0] and DN[8:0] are logic levels through 1 kOhm with 5 ns edges, and the inputs are
VCM +- VIN/2 through 10 kOhm each. Each input starts from power-up, with R and S one 2.4 MHz period
each. The held differential is read 100 ns after SMP's 50 % fall. Then every bit of the balancing
code is set at once, as the controller would have set it (the decision of bit k sets DN[k-1] = d and
UP[k-1] = !d), and the residue is read 300 ns later. The balancing code is the ideal SAR result for
VIN (1 + g), where the deck parameter g (default 0.037) is the converter's gain error from the convert
bench at tt, so that the residue stays within a few LSB. The DAC voltage applied is held - residue.

| Figure | Unit | Meaning |
|---|---|---|
| vin_K | V | applied differential input; K = 0..12 for -0.9, -0.6, -0.3, -0.16, -0.1, -0.05, 0, +0.05, +0.1, +0.16, +0.3, +0.6, +0.9 V |
| held_K | V | TOPP - TOPN 100 ns after SMP falls |
| code_K | | the balancing code, offset binary, its MSB the sign decision |
| residue_K | V | TOPP - TOPN 300 ns after the code is set |

A read that finds nothing fails the run, which then prints no figure. The results below are from
`signoff sim` of the deck at each corner on a configuration equal to the project's with the deck
added as a bench: the switches and arrays are schematic, the comparator extracted. Fits are least
squares over the thirteen points, with x = VIN / 0.9 V and 1 LSB = 2.0 V / 1024.

| Result | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain of held against VIN, straight line | 1.00249 | 1.00189 | 1.00329 |
| Largest residual of that line, odd in VIN | 0.13 LSB | 0.21 LSB | 0.07 LSB |
| Bow k in k (x - x^3), fitted beside the line | -0.49 LSB | -0.57 LSB | -0.10 LSB |
| Largest residual of a cubic | 0.025 LSB | 0.16 LSB | 0.05 LSB |
| DAC attenuation a, (held - residue) against the ideal (code - d0 - 511) VREF / 512, d0 the code's LSB | 0.96718 | 0.96988 | 0.96395 |
| C_total / C_array = 1 / a | 1.0339 | 1.0311 | 1.0374 |
| Gain of held against a (compare the convert bench's gain error) | 1.0365 | 1.0330 | 1.0408 |
| Residues | -0.97 to +0.71 LSB | -1.65 to +1.65 LSB | -2.55 to +2.55 LSB |
| Wall time, one ngspice thread, two runs | 108 and 114 s | 114 and 136 s | 95 and 133 s |

At ss_cold the held values at +-0.05 and +-0.1 V lie 0.3 mV (0.15 to 0.16 LSB) closer to zero than
after an S of five periods (a copy of the deck with the longer S, run at ss_cold and not kept): each side
sits near 0.5 V, where the sampling switch is weakest (design review, case D3), and does not settle
fully in one period. A cubic does not follow this step near zero. The deck's step control (steps of
at most 20 ns, the default truncation-error bound) reads within 0.02 LSB of steps of at most 5 ns with
trtol 1, in about half the time (tt, all points; ss_cold, seven points).

