Design review: cases from a second reading of the plan
======================================================

Cases found by reading the plan and the specification after the first design review. Each entry says
what the case is, the shortest run that shows it (where one exists yet), and where it stands. The
project's review table (docs/review.md, as C1 and C2) carries the same cases beside R1 to R9.

C1. The SNDR model cannot see an odd-order bow of the sampled voltage
---------------------------------------------------------------------

*Case.* The plan's sample-and-hold deck reads the held voltage at -0.9, 0 and +0.9 V only and hands
the model a gain and an offset. An odd bow k (x - x^3), x = Vin / 0.9 V, from the sampling switch's
charge injection or from the input pair's voltage-dependent gate capacitance, is zero at all three
points. A bow of 1 LSB peak makes a third harmonic of about 0.65 LSB (0.9 mV rms); added to the
0.78 mV noise budget it brings SNDR at -1 dBFS to about 54.5 dB, below 56 dB, while the model,
seeing only gain and offset, still prints about 58 dB. The DC-code row (3 LSB) and the model's
agreement row (1 LSB) both let such a bow through.

*Rule for the model (not built yet).* The sample-and-hold deck reads the held differential voltage
at -0.9, -0.6, -0.3, 0, +0.3, +0.6 and +0.9 V, and also the DAC steps that bring each back to
balance; the model takes a fitted odd-and-even curve (at least to third order) of held voltage
against input, not only a gain and an offset, and applies it to every sample of its sine. The rule
stands in the model's description (docs/model.md).

*Status.* Not built yet: the model and its sample-and-hold deck are a later part. The case stands in
the list of open items under its own key until the model is built with the fitted curve.

C2. In precharge the mutex can grant the losing side and overwrite the held decision
------------------------------------------------------------------------------------

*Case.* Both VCDC outputs rise in every evaluation, the loser later. When the clock falls and both
branches precharge, the order in which the two outputs fall is set by device mismatch. If the
winner's output falls first, a bare mutex sees only the loser's request and grants it; a grant that
passes the metastability filter resets the hold latch, so CMP flips just after the capture edge and
stays wrong until the next evaluation. A matched comparator, where the winning side tends to
precharge last, hides the case.

*Run that shows it.* comp_decide at tt, with a bench current that holds one VCDC output high for
5 ns after each clock fall (skew of about 3 ns of either sign), on a scratch copy of sar_arbiter
whose grant gates are tied high instead of to the clock: ``correct_skew = 0`` (CMP flips after
capture in both skew runs), while ``correct = 1`` without skew.

*Fix.* sar_arbiter gates both grants into the hold latch with the comparator's buffered clock
(SB = NAND(G1, CK), RB = NAND(G2, CK)): the gates close one gate delay after the clock falls, and a
late grant can appear only after a branch node has risen and its output inverter has switched. The
same run on the product circuit gives ``correct_skew = 1`` with ``correct = 1``
(``signoff sim signoff/sar_adc.toml comp_decide --corner tt``, schematic). The check stays as the
project's row comp_hold_skew (``comp_decide.correct_skew`` at least 1, every corner).
