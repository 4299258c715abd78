Design review
=============

Every finding of the reviews of the sar_adc IP, in one table: the reviews of the plan (R1 to R9), the
second reading of the plan (C1, C2), the review of the first circuit (D1 to D5) with one case that the crossings
found (D6), the review of the release (E1 to E5), and the drawing of the DAC array and the switches (F1, F2). The result of each names the rows and the run that show it;
the figures stand in the datasheet, doc/datasheet.md, written from that run. Severity is
*critical* where a locked row fails without the fix, *major* where a budget or a project row fails,
and *minor* where only the record is wrong. Each result names its run and whether it comes from the
model, the schematic or an extracted layout. The corners are tt (1.2 V, 27 C), ss_cold (ss,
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
     - ``dac_bitstep`` at every corner, project row dac_ratio (0.1 %) on the schematic, now dac_dnl (0.1 LSB)
       on the extracted array (F1); the model at tt without noise or mismatch (60.5 dB, DNL below 0.1 LSB).
     - met on the extracted array: rows dac_dnl and cdac_dnl at every corner (``bash .ci/run`` on a clean clone of commit 6227784), and the model bench's nominal line (no noise or mismatch) at each corner in the same run; doc/crossings.md for the crossings.
   * - R2
     - The comparator could not hold its decision
     - Both VCDC outputs rise in every evaluation; a NOR latch or a bare mutex loses the decision at
       the capture edge.
     - critical
     - sar_arbiter is a mutex with a metastability filter whose grants set and reset a hold latch.
     - ``comp_decide`` (-1, +1, -1 mV, each after the opposite decision, judged at CK fall plus
       the flop's hold and before the next rise); the planted fault fault_cmp_from_grant.
     - met on the extracted comparator: rows comp_decision and comp_delay at every corner in both configurations, with fault_cmp_from_grant caught (``bash .ci/run`` on a clean clone of commit f3f24b3); doc/crossings.md for the crossings.
   * - R3
     - Sine samples judged without the input network's delay
     - At fs/8 the 10 kOhm network's 15 to 50 ns lag is 1 to 3.6 LSB at the zero crossing.
     - major
     - code_err_lsb judges the sine samples against the source delayed by one fitted aperture delay.
     - tests/test_codes.py: ideal codes behind a 35 ns RC give under 0.5 LSB; a doubled or
       sign-swapped delay fails.
     - passes: tests/test_codes.py (``make test``).
   * - R4
     - The VCM switches are speed-critical
     - The MSB step's charge returns through the VCM gates of bits 0..7, which have 0.5 to 0.58 V
       of drive at ss_cold.
     - critical
     - VCM gates sized by bit weight.
     - ``dac_settle`` at ss_cold, project row dac_settling (0.25 LSB); the same bench at the
       crossings.
     - met on the extracted array, switches and comparator (clocked as load): row dac_settling at ss_cold (``bash .ci/run`` on a clean clone of commit 6227784); the crossings in doc/crossings.md. The largest part of the figure is the comparator's memory after a step down, not settling (doc/design-notes.md).
   * - R5
     - The model missed the sampling switch's gain
     - Signal-dependent channel charge of the TG gives 1 to 2 LSB at +-0.9 V, hidden by the
       endpoint fit but not by the model's agreement.
     - major
     - The model takes the sampling transfer from a sample-and-hold deck at the corner.
     - ``convert`` at every corner (row model_agreement).
     - met: row model_agreement (convert.code_diff_lsb) at every corner (``bash .ci/run`` on a clean clone of commit f3f24b3); the model takes its sampling transfer from the hold deck at the corner.
   * - R6
     - The test-mode sweep broke CI's time
     - 401 full-core periods a sample, three samples: hours of CPU.
     - major
     - ``testmode`` searches to 0.05 mV in at most 100 full-core periods a deck; the full sweep is
       ``make testmode``.
     - Each bench's wall time from the sign-off logs; the whole CI under 30 minutes on 8 cores.
     - testmode searches in one bisection deck of 40 full-core periods a sample; the bench's wall times are in the datasheet's run record and CI's own time at its end (``bash .ci/run`` on a clean clone of commit f3f24b3).
   * - R7
     - TEST changed mid-conversion corrupts codes
     - An asynchronous TEST edge can start a conversion without its sample.
     - major
     - TEST passes a two-flop synchroniser and takes effect only at the start of R.
     - ``logic_bench`` toggles TEST at each of the 12 phases both ways; ``logic_reset`` with TEST
       high and low.
     - met: rows logic_failures, logic_coverage and logic_reset (``bash .ci/run`` on a clean clone of commit f3f24b3), with fault_ctrl_trial_bit caught.
   * - R8
     - The top-plate budget contradicted the offset budget
     - The input pair's gate alone is 2 to 5 % of the array, against a 3 % budget.
     - minor
     - Top-plate budget 6 %: the gain still spans +-0.94 V.
     - ``convert`` prints gain_err_pct at every corner; no DC code at the set's ends clips.
     - met: row gain_error at every corner and the end inputs' codes, none clipped (datasheet, section Input range; ``bash .ci/run`` on a clean clone of commit f3f24b3).
   * - R9
     - Two budget sums were wrong
     - The power parts summed to 2.2 uW, not 2.5; a 0.8 mV noise total gives 57.9 dB, not 58.
     - minor
     - Power budget 2.2 uW with 1.8 uW of reserve; DAC mismatch noise 0.3 mV for a 0.78 mV total.
     - The model prints each noise term beside sndr_db.
     - met: the model bench prints each noise term beside sndr_db at every corner (``bash .ci/run`` on a clean clone of commit f3f24b3; datasheet, Results).
   * - C1
     - The SNDR model cannot see an odd-order bow of the sampled voltage
     - A bow k (x - x^3) is zero at -0.9, 0 and +0.9 V; 1 LSB of it takes SNDR from about 58 to
       54.5 dB while a gain-and-offset model still prints 58 dB.
     - major
     - The sample-and-hold deck reads thirteen levels and the residues on their balancing codes; the
       model applies a fitted curve of at least third order (doc/model.md).
     - The model's test with a planted bow; the model's sample-and-hold deck.
     - fixed: the model fits a cubic to the hold deck's thirteen points at each corner and prints its distortion as noise_sampling_mv (``bash .ci/run`` on a clean clone of commit f3f24b3); the planted-bow test passes (tests/test_sar.py).
   * - C2
     - In precharge the mutex can grant the losing side and overwrite the held decision
     - When the winner's request falls first, the bare mutex grants the loser and CMP flips after
       the capture edge.
     - critical
     - The grants reach the hold latch through NAND gates with the comparator's buffered clock.
     - ``comp_decide`` with a precharge skew of each sign, project row comp_hold_skew.
     - fixed: row comp_hold_skew at every corner (``bash .ci/run`` on a clean clone of commit f3f24b3) and at the crossings (doc/crossings.md).
   * - D1
     - The extracted comparator has almost no room for uneven branch load
     - The offset per fF on a branch node was 2.7 mV at tt and 4.1 mV at ff_hot at the first cut's 3 x 3 um branch capacitors; an ABBA pair with a shared source gives one device both edge drains (+1.8 mV at tt), and the schematic's defaults hid it.
     - critical
     - Branch capacitors 5 x 5 um (1.4 mV/fF at tt, 2.1 at ff_hot, schematic); the input pair drawn as a cross-quad with dummies and equal drains, the schematic split as drawn with its junctions; branches, outputs, clock wiring and the arbiter's halves drawn as mirror images, the branch crossings between grounded shields.
     - ``comp_decide`` at +-0.5 mV as well as +-1 mV (project row comp_decision_half) and the
       systematic offset (``comp_offset`` without mismatch, project row comp_systematic_offset,
       0.5 mV) on the extracted comparator at every corner; ``comp_balance`` prints C(XP) - C(XN).
     - met on the extracted comparator: rows comp_decision_half and comp_systematic_offset at every corner, comp_branch_balance printed, fault_comp_layout_branch caught (``bash .ci/run`` on a clean clone of commit f3f24b3); the crossings in doc/crossings.md.
   * - D2
     - Two benches stop working on the flat extraction
     - comp_noise instantiated sar_vcdc and sar_arbiter, which the flat extraction does not hold;
       testmode printed draws by a device path that no longer exists.
     - critical
     - comp_noise builds its noise instance from sar_comp and holds the branch nodes by net name;
       testmode finds the input pair in the netlist by its connections.
     - ``comp_noise`` at every corner and ``testmode`` (3 samples at tt) on the extracted comparator.
     - met on the extracted comparator: rows comp_noise at every corner and testmode_offset over its 3 samples at tt (``bash .ci/run`` on a clean clone of commit f3f24b3).
   * - D3
     - Sampling settles about twice as slowly as budgeted near 0.55 V at ss_cold
     - Both TG devices are below threshold near 0.55 V at ss_cold: -0.72 mV unsettled a side,
       +-0.37 LSB differential; the reset gate leaves 0.2 LSB of memory.
     - major
     - The outer gate long and wide, the inner gate a 4 um x 0.25 um PMOS with a 0.4 um x 0.13 um NMOS held to the leakage budget; the reset gate is gone and R resets TOP through the inner gate and the clamp.
     - ``sample`` (one side, real array and comparator load, 10 kOhm source, inputs through the
       weak-gate region) at every corner and at the crossings: project rows sample_memory (0.1 LSB) and
       sample_droop (0.25 LSB); ``sample_settle``, the same network at a tight tolerance, for row sample_settle
       (0.25 LSB, F2); ``convert`` again.
     - met on the extracted switches, array and comparator: rows sample_settle, sample_memory and sample_droop at every corner (``bash .ci/run`` on a clean clone of commit 6227784); the crossings in doc/crossings.md. The row sample_settle read the figure low before F2.
   * - D4
     - dac_settle reported half the error
     - One side's error was divided by the differential LSB.
     - minor
     - Divided by the single-ended LSB (0.977 mV).
     - ``dac_settle`` at ss_cold: the figure doubles.
     - fixed: row dac_settling divides one side's error by the single-ended LSB (``bash .ci/run`` on a clean clone of commit f3f24b3).
   * - D5
     - Two review tables
     - The review table and the second reading's cases stood in two files.
     - minor
     - One table, this one.
     - Reading this file.
     - fixed: this table holds R1 to R9, C1, C2, D1 to D6, E1 to E5, F1 and F2.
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
     - met on the extracted comparator: rows sample_droop at every corner, and every comparator row still met (``bash .ci/run`` on a clean clone of commit f3f24b3); the crossings in doc/crossings.md.
   * - E1
     - The stated full scale is not what the converter converts
     - The top plates' gain error (+3.3 to +4.1 %) makes the code clip at 1023 above about +0.964 V at tt,
       inside the stated 2.0 Vpp; the datasheet gave no usable range, and no bench converted beyond +-0.9 V.
     - minor
     - The datasheet states the nominal full scale beside the usable range and the effective LSB from the
       measured gain at each corner, the worst named; the convert deck's DC set ends at +-0.9404 V.
     - ``convert`` at every corner: the end inputs' codes; the datasheet's section Input range.
     - met on the drawn blocks: no DC code clips at any corner, and the datasheet (section Input range) gives the usable range, the effective LSB and the top plate's parasitic against its 6 % budget at each corner, the narrowest range at ff_hot (``bash .ci/run`` on a clean clone of commit 6227784). The drawn array moved the gain error from 3.3 to 4.2 % to 4.3 to 5.2 % (``make sweep`` on commit 7124e3d).
   * - E2
     - The controller's power was mislabelled and never simulated
     - The datasheet's 12.8 uW was OpenROAD's figure at the fast Liberty corner with default activity, added to
       the analog power at tt; at typical with a gate-level VCD the Liberty as read gives about 12.6 uW, part of it
       counted twice; the controller alone was then more than twice its 3.0 uW budget (architecture, Budgets).
     - major
     - The flow bench simulates the routed netlist through 200 conversions, reads the VCD of every net into
       OpenSTA at the typical Liberty corner with the SPEF, and prints ctrl_power_uw, its parts and the annotated
       share (under 90 % it fails); each input pin's internal-power group without a condition applies only in
       the states that its conditional groups leave. A transistor-level run of the routed netlist settled that
       reading (``make ctrl_energy``; doc/design-notes.md, Controller power). The controller clocks only what
       changes: each register group behind its own kit clock gate and one inverter, no SAR register or phase
       counter, no clock tree (doc/design-notes.md, Controller power). The datasheet's power table gives each
       part with its corner and source, the controller's split before and after, and the standby current.
     - The bench ``flow`` (ctrl_power_uw, ctrl_power_annotated_pct, the clock-gating checks); project rows
       ctrl_power (at most 3.0 uW), ctrl_gating_setup, ctrl_gating_hold; ``make ctrl_energy``.
     - met: row ctrl_power at typical from a VCD with every pin annotated, and the clock-gating rows at slow and fast (``bash .ci/run`` on a clean clone of commit e105358); the IP's total at tt, within the 4 uW of the specification's opening sentence with its clock input too, stands in the datasheet's section Power, and ``make ctrl_energy`` on the gated controller in doc/design-notes.md. logic_bench, logic_reset, testmode, convert at every corner, ``make sweep`` and the planted fault fault_ctrl_trial_bit (re-made for the new register) hold as before.
   * - E3
     - The model and the agreement could not see the comparator's memory at the major code transitions
     - After a plate steps down the next evaluation moves by about 0.19 mV, so codes 511 and 512 (and those
       at +-0.5 V) widen by about 0.1 LSB; the hold deck keeps the comparator idle and the agreement inputs sat
       at least 30 codes from a major transition.
     - major
     - A block deck (benches/comp_memory.sp) clocks sar_core and steps the bits one period at a time; the model
       adds the memory of each step to every later decision and prints it as noise_memory_mv. The deck finds the
       differential memory far smaller than feared, about 0.006 mV after the bit-8 step: each plate moves 0.4 mV
       in the first evaluation after a step, but both alike, and what differs follows the uneven wiring of the
       common source to INP and INN. The convert deck's DC set holds inputs beside the transitions at 0 V and
       +-0.5 V. The transitions bench also found the model's comparator offset applied with the wrong sign, now
       mended (doc/design-notes.md).
     - ``make transitions`` at every corner (transistors against the model, to 0.05 LSB); row model_agreement.
     - met on the drawn blocks: the model lies within 0.1 LSB of the transistors at all nine transitions, the worst 0.075 LSB at ff_hot (``make transitions`` on commit 7124e3d; the datasheet's section Code transitions); the DC set's inputs beside the transitions moved with the drawn array's gain (doc/design-notes.md), and row model_agreement holds at every corner (``bash .ci/run`` on a clean clone of commit 6227784).
   * - E4
     - The whole-converter transient stopped on other inputs
     - Parts of four DC inputs that no bench used stopped with 'timestep too small' at tt and ss_cold; after the
       DC set changed, the convert bench's own first part stopped so at ff_hot.
     - critical
     - No node loses its DC path: a Newton step that fails over a step of 1.5 ns or more in a comparator decision
       leaves a NaN that every shorter retry starts from, and 1 TOhm to ground only moves the stops. A
       step-control source in the convert deck and the test-mode decks keeps every step within 1 ns through the
       first 40 ns after each rise of CLK (doc/design-notes.md), at about 23 % more processor time in those decks.
     - ``make sweep`` (64 DC inputs from a fixed seed over +-0.95 V at every corner); ``convert`` at every corner.
     - met on the drawn blocks: all 64 conversions of ``make sweep`` ran through at each corner (on commit 7124e3d; the datasheet's section Robustness sweep), and convert ran through at every corner (``bash .ci/run`` on a clean clone of commit 6227784).
   * - E5
     - The whole-core conversions ran twice at every corner, one of them serially
     - convert ran twenty conversions in one deck of about 22 minutes a corner, and agreement converted twelve
       of the same inputs again, about a third of CI's processor time.
     - major
     - convert is a command bench that runs the deck in five parts of four conversions at once, each from
       power-up, with the model's block decks beside them, and prints code_diff_lsb (the locked row
       model_agreement); the agreement bench is gone. The parts run at full priority, the block decks niced.
     - CI's wall time and processor time, printed at its end and kept in the datasheet's run record.
     - partly met: CI ended within its 30 minutes, in 23 min 52 s, but over its 150 processor-minutes, at 173.4 (``bash .ci/run`` on a clean clone of commit 6227784; the datasheet's run record): the drawn blocks' own sign-offs, the sampling settle at a tight tolerance and the extracted array in every whole-core deck added about 40 processor-minutes to the 134 of commit e105358. signoff/pending lists it.
   * - F1
     - Bit ratios cannot hold on a drawn array, and the drawn array adds top-plate capacitance
     - The review of the release, ahead of drawing the arrays: 2.4 aF of extra coupling on bit 0 is 0.1 % of
       its ratio yet 0.002 LSB of DNL, and the array's wiring adds 10 to 25 fF to each top plate. The first
       extracted array read its small-bit units 1.5 % heavy (DNL 0.43 LSB) and bit 8 light beside the VSS
       ring (0.22 LSB).
     - major
     - The array is judged by the DNL of the converter that its extracted bit weights make (model/dac_linearity.py
       on the bit-step bench, rows cdac_dnl and dac_dnl at most 0.1 LSB, in place of dac_ratio), with the INL and
       the top plate's parasitic reported. The bottom-plate buses run on Metal2 and the outer columns' strips are
       widened against the ring's fringe (doc/design-notes.md). The top-plate budget is read from the gain error.
     - ``dac_bitstep`` on the extracted array at every corner in signoff/sar_cdac.toml and signoff/sar_adc.toml;
       the planted fault fault_cdac_layout_bit8_unit (one bit-8 unit on bit 7's line); ``convert``'s gain error
       against the 6 % budget.
     - met on the extracted array: rows cdac_dnl (signoff/sar_cdac.toml) and dac_dnl at every corner, with the planted fault fault_cdac_layout_bit8_unit caught, and the whole top plate within its 6 % budget at every corner (``bash .ci/run`` on a clean clone of commit 6227784; the datasheet's sections on sar_cdac and Input range); doc/crossings.md for the crossings.
   * - F2
     - The sampling settle was judged at a tolerance that read it low, and the drawn array took it over its limit
     - The sample bench ran at a relative tolerance of 5e-5, at which its settling error read about a quarter
       low. On the extracted switches, array and comparator it read 0.217 LSB at ss_cold at 5e-5 and 0.277 LSB at
       1e-7, against 0.25 LSB: the inner gate's NMOS was too weak below VCM for the drawn array's 1.37 pF a side.
     - major
     - benches/sample_settle.sp measures the settling alone at 1e-7 (row sample_settle); the sample bench keeps
       memory and droop. The inner NMOS of sar_sw is 0.6/0.13 um in place of 0.4/0.13 um, drawn and extracted
       (doc/design-notes.md). The switch alone has its own row, sw_settling, at 1e-7.
     - ``sample_settle`` and ``sample`` at every corner and at the crossings; ``signoff run signoff/sar_sw.toml``;
       ``make sample_fine`` (the sample bench at 1e-7).
     - met on the extracted switches, array and comparator: row sample_settle at every corner and row sw_settling of signoff/sar_sw.toml (``bash .ci/run`` on a clean clone of commit 6227784); the crossings in doc/crossings.md. The architecture's estimate of 50 ns for the sampling's time constant is still not met where the gate is weakest (about 70 ns, doc/design-notes.md); the row that it serves is.
