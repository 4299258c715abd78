# Review table

One line for each finding of the design review of the plan (the review's entries R1 to R9, as the architecture
records them), with the test that shows its fix and that test's result now. Results name their run; all are
schematic (no block is drawn yet). Two later cases of a second review of the plan follow as C1 and C2.

| # | Finding | Test or run | Result now |
|---|---|---|---|
| R1 | Single-plate bit capacitors are not binary (perimeter term) | `dac_bitstep` at every corner: worst C_i/C_0 against 2^i, limit 0.1 % (project row dac_ratio); model at tt without noise or mismatch >= 60.5 dB, DNL < 0.1 LSB | met on the schematic: worst 0.00015 % at tt, 0.00031 % at ss_cold, 0.00050 % at ff_hot (`signoff sim signoff/sar_adc.toml dac_bitstep`); the model part is not built yet |
| R2 | The VCDC-arbiter contract could not hold the decision | `comp_decide`: -1, +1, -1 mV, each after the opposite decision, judged at CK fall plus the flop's hold time and before the next CK rise (`correct`); the planted fault CMP-from-grant | met on the schematic at tt, ss_cold and ff_hot: correct = 1, t_valid_ns 7.6 / 10.0 / 6.4 (`signoff sim signoff/sar_adc.toml comp_decide`); the planted fault is not built yet (signoff/pending) |
| R3 | Sine samples judged without the input network's delay | tests/test_codes.py: ideal codes behind a 35 ns RC give < 0.5 LSB; a doubled or sign-swapped delay fails | passes (`make test`) |
| R4 | The VCM switches are speed-critical | `dac_settle` at ss_cold: bit 8 steps with bits 0..7 on their real VCM gates, top-plate error 180 ns later, limit 0.25 LSB (project row dac_settling) | met on the schematic at ss_cold: 0.0043 LSB (one side's LSB, 0.977 mV) (`signoff sim signoff/sar_adc.toml dac_settle --corner ss_cold`); the crossings run is not done yet |
| R5 | The model missed the sampling switch's gain | agreement at all three corners, the model taking the sample-and-hold deck's gain | not built yet (the model and its sample-and-hold deck come later) |
| R6 | The test-mode sweep broke CI's time | `testmode` searches to 0.05 mV in at most 100 full-core periods a deck; wall times from the sign-off logs | two decks of 58 and 38 full-core periods a sample (coarse 1 mV, then fine 0.05 mV steps); 2 samples at tt in parallel took 8 min 50 s of wall time (`signoff sim signoff/sar_adc.toml testmode --corner tt --samples 2`), offset_diff_mv 0.039 and 0.064; the whole CI (`bash .ci/run` on a clean clone, 8 cores) took 21 min 46 s on its last run (23 min 42 s before), and its testmode row gave 0.24 mV at worst over 3 samples |
| R7 | TEST changed mid-conversion corrupts codes | `logic_bench` toggles TEST at each of the 12 phases in both directions and checks the first code after; logic_reset with TEST high and low | failures = 0, codes_checked = 1024 (`make logic_bench`, RTL); logic_reset is not built yet |
| R8 | The top-plate budget contradicted the offset budget | `convert` prints gain_err_pct at every corner; no DC code at the set's ends clips | gain_err_pct +3.26 % at tt, +3.04 % at ss_cold, +3.70 % at ff_hot; the end codes of the DC set are 37 and 987 at tt, 35 and 989 at ff_hot, far from clipping (`signoff sim signoff/sar_adc.toml convert`, schematic) |
| R9 | Two budget sums were wrong | the model prints each noise term beside sndr_db | not built yet |
| C1 | The SNDR model cannot see an odd-order bow of the sampled voltage | the model's sample-and-hold deck at -0.9, -0.6, -0.3, 0, +0.3, +0.6, +0.9 V, held voltage and balancing DAC steps, the fitted curve in the model | not built yet: the rule is in the model's description (doc/design_review.rst) and the case in signoff/pending |
| C2 | In precharge the mutex can grant the losing side and overwrite the held decision | `comp_decide` with a deliberate precharge skew of each sign (`correct_skew`, project row comp_hold_skew) | fixed: grants gated by the clock; correct_skew = 1 at tt, ss_cold and ff_hot (schematic), and 0 on a scratch copy without the gating (docs/design-notes.md) |
