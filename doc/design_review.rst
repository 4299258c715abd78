Design review
=============

Every finding of the reviews of the sar_adc IP, in one table: the reviews of the plan (R1 to R9), the
second reading of the plan (C1, C2) and the review of the first circuit (D1 to D5), with one case that the crossings found (D6). Severity is
*critical* where a locked row fails without the fix, *major* where a budget or a project row fails,
and *minor* where only the record is wrong. Each result names its run and whether it comes from the
model, the schematic or the extracted comparator. The corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 6 20 14 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - R1
     - Single-plate bit capacitors are not binary
     - The kit's 40 aF/um perimeter term makes one plate of 256 unit areas weigh 236 units: codes
       255, 511 and 767 go missing, INL 2.1 LSB, ideal-comparator SNDR 54.5 dB.
     - critical
     - Every bit is 2^i separate unit instances, a binary tree of subcircuits.
     - ``dac_bitstep`` at every corner, project row dac_ratio (0.1 %); the model at tt without
       noise or mismatch (60.5 dB, DNL below 0.1 LSB).
     - met on the schematic: worst 0.00003 % at tt, 0.00024 % at ff_hot (``signoff sim signoff/sar_adc.toml dac_bitstep``) and at most 0.0017 % at the crossings (doc/crossings.md); the model at tt without noise or mismatch gives 61.3 dB and DNL 0.004 LSB (model, ``signoff sim signoff/sar_adc.toml model --corner ff_hot``; the same line at each corner).
   * - R2
     - The comparator could not hold its decision
     - Both VCDC outputs rise in every evaluation; a NOR latch or a bare mutex loses the decision at
       the capture edge.
     - critical
     - sar_arbiter is a mutex with a metastability filter whose grants set and reset a hold latch.
     - ``comp_decide`` (-1, +1, -1 mV, each after the opposite decision, judged at CK fall plus
       the flop's hold and before the next rise); the planted fault fault_cmp_from_grant.
     - met on the extracted comparator: correct = 1 at tt, ss_cold and ff_hot, t_valid 14.98 / 19.64 / 12.55 ns (``bash .ci/run`` on a clean clone of commit c332e0b) and at the four crossings (doc/crossings.md); fault_cmp_from_grant is caught in the same run.
   * - R3
     - Sine samples judged without the input network's delay
     - At fs/8 the 10 kOhm network's 15 to 50 ns lag is 1 to 3.6 LSB at the zero crossing.
     - major
     - code_err_lsb judges the sine samples against the source delayed by one fitted aperture delay.
     - tests/test_codes.py: ideal codes behind a 35 ns RC give under 0.5 LSB; a doubled or
       sign-swapped delay fails.
     - passes (``make test``).
   * - R4
     - The VCM switches are speed-critical
     - The MSB step's charge returns through the VCM gates of bits 0..7, which have 0.5 to 0.58 V
       of drive at ss_cold.
     - critical
     - VCM gates sized by bit weight.
     - ``dac_settle`` at ss_cold, project row dac_settling (0.25 LSB); the same bench at the
       crossings.
     - met on the schematic with the extracted comparator clocked as load at ss_cold: 0.186 LSB of one side
       (``signoff sim signoff/sar_adc.toml dac_settle --corner ss_cold``); at the crossings 0.213, 0.123, 0.231
       and 0.127 LSB (``signoff sim crossings/sar_adc_crossings.toml dac_settle``). The largest part is the
       comparator's memory of the plate's earlier level after a step down, not settling (doc/design-notes.md);
       with the earlier stand-in gate the bench read 0.0043 LSB at ss_cold and missed at ff, 70 C (0.374 and
       0.319 LSB), where that gate was held at full drive (see D6).
   * - R5
     - The model missed the sampling switch's gain
     - Signal-dependent channel charge of the TG gives 1 to 2 LSB at +-0.9 V, hidden by the
       endpoint fit but not by the model's agreement.
     - major
     - The model takes the sampling transfer from a sample-and-hold deck at the corner.
     - ``agreement`` at every corner.
     - met: code_diff_lsb 1 / 0 / 0 at tt / ss_cold / ff_hot (model against the schematic core with the extracted comparator, ``bash .ci/run`` on a clean clone of commit c332e0b); the model's transfer carries a held gain of 1.0025 and a top-plate attenuation of 0.967 from the sample-and-hold deck.
   * - R6
     - The test-mode sweep broke CI's time
     - 401 full-core periods a sample, three samples: hours of CPU.
     - major
     - ``testmode`` searches to 0.05 mV in at most 100 full-core periods a deck; the full sweep is
       ``make testmode``.
     - Each bench's wall time from the sign-off logs; the whole CI under 30 minutes on 8 cores.
     - testmode: one bisection deck of 40 full-core periods a sample, 3 samples at tt, about 5 minutes for the three; the whole CI (``bash .ci/run`` on a clean clone of commit c332e0b, 8 cores) took 34 min 46 s with the model and agreement benches: the 30 minutes are not met (signoff/pending, ci_wall_time).
   * - R7
     - TEST changed mid-conversion corrupts codes
     - An asynchronous TEST edge can start a conversion without its sample.
     - major
     - TEST passes a two-flop synchroniser and takes effect only at the start of R.
     - ``logic_bench`` toggles TEST at each of the 12 phases both ways; ``logic_reset`` with TEST
       high and low.
     - logic_bench: failures = 0, codes_checked = 1024 (``make logic_bench``, RTL); logic_reset: unknown_outputs = 0 with TEST high and low, reset asserted in either half of CLK (``signoff sim signoff/sar_adc.toml logic_reset``, RTL).
   * - R8
     - The top-plate budget contradicted the offset budget
     - The input pair's gate alone is 2 to 5 % of the array, against a 3 % budget.
     - minor
     - Top-plate budget 6 %: the gain still spans +-0.94 V.
     - ``convert`` prints gain_err_pct at every corner; no DC code at the set's ends clips.
     - met: gain_err_pct +3.70 / +3.26 / +4.13 % at tt / ss_cold / ff_hot, and the DC set's end inputs, -0.897 and +0.899 V, give codes 35 and 989, 37 and 987, 33 and 991, none clipped (schematic core, extracted comparator; the convert runs of ``bash .ci/run`` on a clean clone of commit c332e0b).
   * - R9
     - Two budget sums were wrong
     - The power parts summed to 2.2 uW, not 2.5; a 0.8 mV noise total gives 57.9 dB, not 58.
     - minor
     - Power budget 2.2 uW with 1.8 uW of reserve; DAC mismatch noise 0.3 mV for a 0.78 mV total.
     - The model prints each noise term beside sndr_db.
     - met: noise_quantisation_mv 0.564, noise_sampling_mv 0.208 / 0.193 / 0.068, noise_dac_mismatch_mv 0.277 / 0.284 / 0.274, noise_comparator_mv 0.148 / 0.131 / 0.170, noise_ktc_mv 0.084 / 0.077 / 0.095 beside sndr_db 59.80 / 59.61 / 60.11 at tt / ss_cold / ff_hot (model, ``bash .ci/run`` on a clean clone of commit c332e0b).
   * - C1
     - The SNDR model cannot see an odd-order bow of the sampled voltage
     - A bow k (x - x^3) is zero at -0.9, 0 and +0.9 V; 1 LSB of it takes SNDR from about 58 to
       54.5 dB while a gain-and-offset model still prints 58 dB.
     - major
     - The sample-and-hold deck reads thirteen levels and the residues on their balancing codes; the
       model applies a fitted curve of at least third order (doc/model.md).
     - The model's test with a planted bow; the model's sample-and-hold deck.
     - fixed: on the schematic core with the extracted comparator the bow k is -0.49 / -0.57 / -0.10 LSB beside a held gain of 1.0025 / 1.0019 / 1.0033 at tt / ss_cold / ff_hot (``signoff sim`` of ``hold`` at each corner on a configuration equal to the project's with the deck added); the model fits a cubic to the thirteen points (rms residual 0.014 LSB at tt) and prints its distortion as noise_sampling_mv, 0.21 mV at tt; the planted-bow test passes (tests/test_sar.py, ``make test``).
   * - C2
     - In precharge the mutex can grant the losing side and overwrite the held decision
     - When the winner's request falls first, the bare mutex grants the loser and CMP flips after
       the capture edge.
     - critical
     - The grants reach the hold latch through NAND gates with the comparator's buffered clock.
     - ``comp_decide`` with a precharge skew of each sign, project row comp_hold_skew.
     - fixed: correct_skew = 1 at tt, ss_cold and ff_hot and at the four crossings on the extracted comparator (``signoff sim signoff/sar_adc.toml comp_decide --corner CORNER``, the same on crossings/sar_adc_crossings.toml), the skew now applied where the self-timed precharge starts; 0 on a scratch copy without the gating (doc/design-notes.md).
   * - D1
     - The extracted comparator has almost no room for uneven branch load
     - The offset per fF on a branch node was 2.7 mV at tt and 4.1 mV at ff_hot at the first cut's 3 x 3 um branch capacitors; an ABBA pair with a shared source gives one device both edge drains (+1.8 mV at tt), and the schematic's defaults hid it.
     - critical
     - Branch capacitors 5 x 5 um (1.4 mV/fF at tt, 2.1 at ff_hot, schematic); the input pair drawn as a cross-quad with dummies and equal drains, the schematic split as drawn with its junctions; branches, outputs, clock wiring and the arbiter's halves drawn as mirror images, the branch crossings between grounded shields.
     - ``comp_decide`` at +-0.5 mV as well as +-1 mV (project row comp_decision_half) and the
       systematic offset (``comp_offset`` without mismatch, project row comp_systematic_offset,
       0.5 mV) on the extracted comparator at every corner; ``comp_balance`` prints C(XP) - C(XN).
     - met on the extracted comparator: correct_half = 1 at every corner (``bash .ci/run`` on a clean clone of commit c332e0b) and crossing (doc/crossings.md); systematic offset 0.073 mV at tt, 0.024 at ss_cold, 0.073 at ff_hot, and C(XP) - C(XN) = 0.06 fF at every corner (46.6 fF a node at tt), in the same run; fault_comp_layout_branch is caught in it.
   * - D2
     - Two benches stop working on the flat extraction
     - comp_noise instantiated sar_vcdc and sar_arbiter, which the flat extraction does not hold;
       testmode printed draws by a device path that no longer exists.
     - critical
     - comp_noise builds its noise instance from sar_comp and holds the branch nodes by net name;
       testmode finds the input pair in the netlist by its connections.
     - ``comp_noise`` at every corner and ``testmode`` (3 samples at tt) on the extracted comparator.
     - met on the extracted comparator: comp_noise 0.143 / 0.127 / 0.164 mV at tt / ss_cold / ff_hot; testmode offset_diff_mv 0.049, 0.049 and 0.098 mV over its 3 samples at tt, four input devices found by their connections and drawn alike in both decks (``bash .ci/run`` on a clean clone of commit c332e0b).
   * - D3
     - Sampling settles about twice as slowly as budgeted near 0.55 V at ss_cold
     - Both TG devices are below threshold near 0.55 V at ss_cold: -0.72 mV unsettled a side,
       +-0.37 LSB differential; the reset gate leaves 0.2 LSB of memory.
     - major
     - The outer gate long and wide, the inner gate a 4 um x 0.25 um PMOS with a 0.4 um x 0.13 um NMOS held to the leakage budget; the reset gate is gone and R resets TOP through the inner gate and the clamp.
     - ``sample`` (one side, real array and comparator load, 10 kOhm source, inputs through the
       weak-gate region) at every corner and at the crossings: project rows sample_settle
       (0.25 LSB), sample_memory (0.1 LSB), sample_droop (0.25 LSB); ``convert`` again.
     - met: settle_err_lsb 0.0008 / 0.103 / 0.0005, memory_lsb 0.0012 / 0.0043 / 0.0041 and droop_lsb 0.122 / 0.161 / 0.084 at tt / ss_cold / ff_hot, the worst of the three parts of the levels (``bash .ci/run`` on a clean clone of commit c332e0b; schematic switches, extracted comparator, trtol 1, reltol 5e-5); droop_lsb read 0.29 / 0.17 / 2.44 at first, missed at tt and ff_hot through the comparator's gate current, before D6's fix; convert with the new switches and the extracted comparator: dc_err_lsb 0.68 / 0.48 / 0.69, code_err_lsb 0.68 at tt, gain +3.70 / +3.26 / +3.91 %, power 0.93 / 0.72 / 1.59 uW at tt / ss_cold / ff_hot (the convert runs of ``bash .ci/run`` on a clean clone of commit db31288, before the self-timed precharge; with it 0.68 / 0.48 / 0.53 LSB and 0.74 / 0.59 / 1.24 uW, commit c332e0b).
   * - D4
     - dac_settle reported half the error
     - One side's error was divided by the differential LSB.
     - minor
     - Divided by the single-ended LSB (0.977 mV).
     - ``dac_settle`` at ss_cold: the figure doubles.
     - fixed: the figure doubled, 0.0043 LSB at ss_cold from 0.0022, with the stand-in gate of that time (``signoff sim signoff/sar_adc.toml dac_settle --corner ss_cold``); with the clocked comparator as load (see R4) 0.186 LSB (``bash .ci/run`` on a clean clone of commit c332e0b).
   * - D5
     - Two review tables
     - The review table and the second reading's cases stood in two files.
     - minor
     - One table, this one.
     - Reading this file.
     - fixed: this table holds R1 to R9, C1, C2 and D1 to D6.
   * - D6
     - The comparator's input pair draws gate current at ff, 70 C
     - Once the tail had discharged, the input pair sat at full gate drive for the rest of each
       evaluation and drained a held top plate: 3.26 nA at ff_hot with the plate at 0.95 V and source and
       drain at 0 V, under 0.002 nA once precharge has raised the drains and the source. The hold droop read
       2.30 LSB at ff_hot and 0.30 LSB at tt, 2.11 and 1.95 LSB at the ff, 70 C crossings.
     - major
     - The branches return to precharge once the decision is taken: a done gate in sar_arbiter, set when the
       hold latch has turned over and reset when CK falls, and CKI = NOR(CKB, DONE) in sar_comp, drawn in a
       third row. A tail that only turns off was tried in a scratch deck and left 0.14 fC a period against
       0.001 fC (doc/design-notes.md).
     - ``sample`` at every corner (sample_droop); ``comp_decide``, ``comp_offset``, ``comp_noise`` and
       ``signoff run signoff/sar_comp.toml`` for the comparator's rows; ``make crossings``.
     - met on the extracted comparator: droop_lsb 0.122 / 0.161 / 0.084 at tt / ss_cold / ff_hot, 0.087 and
       0.079 at the ff, 70 C crossings (``signoff sim ... sample --corner CORNER``); every comparator row
       still met (t_valid 14.98 / 19.66 / 12.56 ns, systematic offset 0.073 / 0.024 / 0.073 mV, noise 0.143 /
       0.127 / 0.164 mV, offset sigma 2.41 mV of 30 samples at tt). dac_settle's crossing row was missed
       (0.374, 0.319 LSB) through its stand-in gate held at full drive; the bench now loads the plate with the
       extracted comparator clocked as in a conversion and reads 0.123 and 0.127 LSB there (see R4).
