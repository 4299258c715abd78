# Design notes

Each design failure met while building the IP: what failed, its cause, its fix. Figures name the run that
showed them; all are schematic unless marked otherwise.


## Whole-converter transient: no operating point with the supplies on

*Failed:* the first convert deck, with VDDA, VREF and VCM fixed from t = 0, could not find an
operating point; ngspice fell back to a transient operating point and left the arbiter's hold latch and
the controller's clock gate in arbitrary states.
*Cause:* not isolated further; the deck holds bistable latches (the arbiter, the controller's kit clock
gate) and top plates that float whenever no switch is on, none of which has one DC solution.
*Fix:* every supply and reference of the convert and test-mode decks ramps from 0 over 100 ns under
reset, so the operating point is the trivial all-zero one and every latch starts from a defined state;
the first conversion starts 2 us later.

## Whole-converter transient: far too slow for CI

*Failed:* a trial of 4.2 us of the convert deck (reset and the start of one conversion) took 96 s at
tt (`signoff sim` on a scratch copy of the deck, `rusage all`): 4411 time points, 15558 iterations,
84 s of it in device evaluation (about 5 ms an iteration for some 400 PSP devices). Twenty conversions
would have taken over 40 minutes.
*Cause:* three things: the deck's 5 ns print step was also its largest step (ngspice takes TSTEP as
the step limit), so the quiet halves of each period cost about 80 points each; the comparator's load
was a whole kit flop whose internal nodes switch on every clock edge (30 % of the points); and each
clock edge costs about 100 to 200 points for the switching drivers and the regenerating comparator.
*Fix:* `.tran 5n ... 0 50n` (steps of up to 50 ns where nothing moves; the edges set their own), and
the comparator's load is now the controller's CMP pin as it will be built, the input buffer that the
place-and-route flow puts on the port (a kit buf_1, 2.3 fF of gate, more than a flop's D). The same
4.2 us took 54 s; the whole deck takes about 23 minutes at tt. KLU (`option klu`) was tried and was
slower; reltol 1e-3 halved the time but was not taken, since the floating top plates keep charge only
to the solver's tolerance.

## convert: the input at each sampling instant was not read

*Failed:* the first whole convert run at tt converted all twenty inputs but printed no dc_vin_K.
*Cause:* ngspice's `meas ... find` does not take a differential expression v(a,b).
*Fix:* the deck forms `vin_diff = v(inp_src) - v(inn_src)` after the run and measures that; the
conversion analysis now also fails on any `error:` line that the deck prints itself.

## comp_decide: a settled CMP at -0.8 uV read as a failed measure

*Failed:* on a scratch copy of the arbiter, comp_decide printed no figures: the bench took a CMP
level below 0 V as the sign of a measure that found nothing.
*Cause:* a settled low output sits a few uV below 0 V.
*Fix:* a measure that found nothing is marked -99 V, well outside any level. comp_offset (also the test-mode
bench's direct deck) used the same -1 V mark and now uses -99 V too; no run of it had failed, and its 30 samples
give the same sigma, 3.36 mV (`signoff sim signoff/sar_adc.toml comp_offset --corner tt`).

## comp_decide: 'timestep too small' at the last time point at ss_cold and ff_hot

*Failed:* the runs with a precharge skew stopped at their final time point (1.36 us, then 1.37 us)
with 'timestep too small' on the flop's supply branch, at ss_cold and ff_hot only.
*Cause:* a long quiet step before the final time point, which ngspice then cut to nothing.
*Fix:* steps of at most 2 ns (`tran 0.02n 1370n 0 2n`); all three runs pass at all three corners.

## Test-mode bench: the controller and the kit cells were missing from its decks

*Failed:* the test-mode command bench's core deck named `$ROOT/build/rtl/sar_ctrl.vvp`, which ngspice
does not expand, and its direct deck (the comp_offset bench) found no sg13g2_inv_1 or sg13g2_dfrbp_1.
*Cause:* signoff writes the project's root into plain decks only; a command bench's netlist holds only
the cells that its `cell` key lists.
*Fix:* the bench writes the root into its copy of the controller's lines and fails if the compiled
controller is missing; the bench lists the kit cells that its decks use.

## Arbiter: the mutex can grant the loser in precharge (a case of the second review)

*Failed:* on a scratch copy of sar_arbiter with the grant gates tied high instead of to the clock,
comp_decide at tt with a precharge skew of either sign (a bench current that holds one VCDC output high
for 5 ns after each clock fall) gave `correct_skew = 0`: CMP flipped just after the capture edge.
*Cause:* in precharge the two requests fall in an order set by mismatch; when the winner's falls first
the bare mutex grants the loser, and the grant resets the hold latch.
*Fix:* the grants reach the hold latch through NAND gates with the comparator's buffered clock, which
close before either request can fall. The product circuit gives `correct_skew = 1` at tt, ss_cold and
ff_hot (`signoff sim signoff/sar_adc.toml comp_decide`, schematic); the row comp_hold_skew keeps it.

## comp_noise: no noise instance on a flat comparator netlist

*Failed:* comp_noise on a scratch copy whose sar_comp was a flat netlist in the extraction's form (nets such
as x1_XP, devices renumbered, given to signoff by the cell's `netlist` key) stopped with
'unknown subckt ... sar_vcdc' (`signoff sim signoff/sar_adc.toml comp_noise --corner tt` on that copy).
*Cause:* the noise instance was a sar_vcdc and a sar_arbiter of its own, and a flat extraction holds neither.
*Fix:* the noise instance is a sar_comp with CK held high through its own input inverters, and its branch
nodes are held by inductors that name them by net (xdut.x1.xp, which signoff writes as xdut.x1_xp for a flat
netlist). The deck checks both nodes at VDD/2 within 5 mV at the operating point and exits 1 otherwise: with
the hold on a wrong name (xdut.x1.xpp) XP sat at 0.17 V and the run gave no figure. The figure is unchanged:
0.2046, 0.1794 and 0.2367 mV at tt, ss_cold and ff_hot on the schematic, and the same to 0.1% on the flat copy.

## Test-mode bench: the direct deck's latch .ic on a flat comparator

*Failed:* the test-mode bench on the flat scratch copy (`signoff sim signoff/sar_adc.toml testmode --corner tt
--samples 2`) found the input devices, ran both core decks, and then stopped in the direct deck with
'.ic syntax error' on `.ic v(xdut.x2.ql)=0`.
*Cause:* signoff writes a flat netlist's names (x2_ql) into plain decks only. The bench copies the comp_offset
deck into a deck of its own, which signoff does not touch, so the latch's .ic named a net that did not exist.
The device probe @n.xcore.xcomp.x1.xmip of the old bench would have failed on the same netlist for the same
reason.
*Fix:* the bench writes each v(xdut.PATH) of the direct deck in the netlist's own form, found in
$SIGNOFF_NETLIST, and fails on a path that names no net of sar_comp. The same run then gave offset_diff_mv of
0.246 and 0.017 mV, with the four input devices of a cross-quad found by their connections and drawn alike in
both decks.

## comp_balance: no sar_comp in the netlist of a configured cell

*Failed:* the first comp_balance run on the flat scratch copy reported 'the netlist holds no subcircuit
sar_comp'.
*Cause:* for a cell given by its `netlist` key, signoff's $SIGNOFF_NETLIST names that file by `.include`, and
the reader skipped dot-cards.
*Fix:* the reader follows `.include` from the including file's folder and fails on a file that it can't open.

## comp_balance: the same figures at every corner

*Failed:* `signoff sim signoff/sar_adc.toml comp_balance` over the three corners measured nothing: the
command never read $SIGNOFF_HEADER and printed the same at every corner.
*Cause:* the MIM capacitors were sized at the kit's typical area capacitance, whatever the corner.
*Fix:* the bench reads cap_carea from the cornerCAP.lib section that the header loads. On the schematic
c_xp_ff is now 14.98 at tt, 16.33 at ss_cold (wcs) and 13.63 at ff_hot (bcs).

## dac_settle: half the settling error reported

*Failed:* dac_settle divided one side's top-plate error by the differential LSB (2.0 V / 1024), while one
side's top plate moves half of each differential step.
*Cause:* the single-ended and differential LSBs were taken as the same.
*Fix:* the error is divided by 1.0 V / 1024. At ss_cold err_lsb went from 0.0022 to 0.0043 LSB
(`signoff sim signoff/sar_adc.toml dac_settle --corner ss_cold`).

## Comparator layout: INP and INN shorted in LVS, clean in DRC

*Failed:* the first drawn comparator passed the kit's DRC, but `signoff extract signoff/sar_comp.toml sar_comp`
reported the ports INP and INN shorted; a connectivity trace of the same GDS in KLayout showed them apart.
*Cause:* Magic's input rules grow every Via1 and Via2 cut by 0.11 um and merge cuts that then touch, so two cuts at
the minimum space of 0.22 um become one contact. INN's via at the middle track of the input channel sat 0.41 um
(a 0.22 um gap) below INP's via at the upper track.
*Fix:* the three input tracks between the pair's rows are 0.44 um apart. Vias of different nets are kept more
than 0.22 um apart everywhere in layout/sar_comp.py.

## Comparator layout: 0.76 to 0.90 mV of systematic offset from the clock wiring

*Failed:* with the branch nodes' wiring already balanced to 0.04 fF in total, the extracted comparator without
mismatch gave offset_mv = 0.76 at tt and 0.90 at ff_hot (`signoff sim signoff/sar_adc.toml comp_offset
--samples 0`, sar_comp extracted), against 0.02 mV for the schematic; the budget is 0.5 mV.
*Cause:* the buffered clock CKI coupled 0.12 fF more into one branch node than into the other. Runs of the same
deck with classes of extracted capacitors removed showed that the CKI-to-branch capacitors alone carry the whole
offset: the clock edge at the start of an evaluation kicks the two branches unequally, about 8 mV/fF at ff_hot.
The tails' clock first reached the tails and the precharge gates from the right only; after that was mirrored,
XP's crossing line to MCN's gate still ran 0.4 um nearer the precharge clock track than XN's line to MCP's gate.
*Fix:* mirror-image clock wiring (a poly bridge between the tail gates on the axis, clock trunks on both sides)
and grounded Metal2 shields above and below each pair of branch crossing lines, so both lines see the same
surroundings at mirror distances. CKI now couples 0.775 fF into XP and 0.771 fF into XN; offset_mv = 0.07 at tt
and ff_hot, 0.02 at ss_cold.
## sar_sw: sampling settled slowly near 0.55 V at ss, 0 C (second review, D3)

*Failed:* the first sampling network (inner gate 1.5/0.13 um NMOS and 2/0.13 um PMOS behind a 3 and
4 um outer gate, a reset gate of 0.5 um devices) left the top plate short at the end of S near 0.55 V at ss_cold:
-0.39 mV at 0.55 V and -0.24 mV at 0.58 V, 0.20 LSB differentially at +-0.1 V, and a previous sample at
0.95 V moved a sample at 0.55 V by 0.16 mV (0.083 LSB). Both met the new rows, but with little margin,
and its inner and reset NMOS leaked 0.64 LSB into a top plate held at 0.05 V over B9..B0 at ff_hot
(droop_idle_lsb; `signoff sim signoff/sar_adc.toml sample`, on a scratch copy with the old sar_sw).
*Cause:* at ss, 1.08 V, 0 C both devices of a gate are below threshold near VCM, and the minimum-length
devices are the worst of all lengths there (their halo implants raise the threshold): 166 kOhm um for the
NMOS and 158 kOhm um for the PMOS at 0.55 V, against 16 and 84 kOhm um at 0.35 and 0.25 um. At ff, 70 C
each NMOS on TOP leaks 40 to 130 pA with its gate at 0 V and TOP at 0.05 V, 0.15 mV per 40 pA over the hold.
*Fix:* the outer gate is long (0.35 um NMOS, 0.25 um PMOS) and wide, since its charge and leakage never
reach TOP; the inner gate is a wide 0.25 um PMOS (4 um) with a 0.4/0.13 um NMOS held to the leakage
budget; the separate reset gate is gone, and in R the inner gate and the clamp (now 2/0.35 um) reset TOP
through MID. Figures after the change: settle_err_lsb 0.034 (tt), 0.076 (ss_cold), 0.014 (ff_hot),
memory_lsb 0.002, 0.015 and 0.019, droop_idle_lsb 0.17, 0.13 and 0.21.

## sar_sw: the inner NMOS leaked too much at ff, 70 C

*Failed:* the first resized inner gate (0.3/0.2 um NMOS, 8 um PMOS) settled well at ss_cold but let a top
plate held at 0.05 V rise 0.79 mV over the hold at ff_hot, 0.38 LSB (`sample` with the comparator idle,
scratch run).
*Cause:* a narrow NMOS leaks at its edges as much as one twice as wide (0.3/0.2 um: 127 pA; 0.15/0.2 um:
126 pA), a longer one leaks more, and the PMOS adds 8 pA per um of gate-induced drain leakage whatever
its length.
*Fix:* the NMOS is 0.4/0.13 um (52 pA) and the PMOS 4 um: droop_idle_lsb 0.21 at ff_hot, settling at
ss_cold still 0.076 LSB.

## sar_sw: the outer NMOS opened before the inner NMOS

*Failed:* with the inner gate driven by a NOR of SMP and RST and the outer gate by the old four-stage
chain, SD2 fell 50 ps before ID at ss_cold (612 against 665 ps after SMP's fall) and with it at tt, so
the outer NMOS could open first and leave MID and its charge on the still-conducting inner NMOS.
*Cause:* the NOR's stacked pull-ups are slow, and minimum inverters with light loads add only about
60 ps a stage.
*Fix:* stronger NOR pull-ups and ID inverter, and six stages to SD2, four of them 0.5 um long: the
outer NMOS now opens 760 to 820 ps after the inner at tt, ss_cold and ff_hot (a transient of sar_sw
alone, 50% crossings).

## sample: 'timestep too small' at the comparator's clock edges

*Failed:* runs of the sample bench stopped with 'timestep too small' at a CKC edge in the clocked hold,
at tt, ss_cold and ff_hot, for some levels (trouble reported on rst, vin or ckc).
*Cause:* a clock edge met after a 50 ns quiet step: the comparator's floating internal nodes (the grant
NAND's stack node sits at -0.16 V) then fail to converge. A 5 fF wire estimate on each driven net cured
some cases and not all; smaller steps everywhere (10 ns) moved the failure to a later edge.
*Fix:* a source on a resistor alone puts breakpoints 5 ns before each CKC edge; all three corners run
through.

## sample: droop missed at tt and ff_hot, from the comparator

*Failed:* droop_lsb is 0.29 at tt and 2.44 at ff_hot against 0.25 (0.17 at ss_cold), with the old and
the new sar_sw alike (0.31 and 2.82 before the change).
*Cause:* the comparator's input device draws gate current in each evaluation while its gate sits well
above its source: with a top plate held at 0.95 V the plate falls about 0.45 mV per evaluation at
ff_hot (3 nA) and 0.1 mV at tt, 4.5 and 0.9 mV over B9..B0. The bench holds the array at VCM, so the plate
stays at 0.95 V for all ten evaluations; in a conversion it leaves that level after B9. The comparator's
floating tail node also recharges for microseconds after R and S and moves the plate through its
gate capacitance (0.13 to 0.17 LSB of droop_idle_lsb at ss_cold and tt, where the switches leak nothing).
*Fix:* none in sar_sw; the row stood in signoff/pending until sar_comp returned to precharge once decided
(below, "sample: droop, second attempt").

## sar_sw: the 50 ns sampling budget is not met where the gate is weakest

*Failed:* with the NMOS held to the leakage budget the inner gate is weakest at 0.48 V, about 54 kOhm
at ss, 1.08 V, 0 C, so (10 kOhm + R_TG + R_VCM) x (C_array + C_top) is about 95 ns there, against 50 ns.
At 0.55 V it is about 53 ns, and below 40 ns from 0.6 V up and from 0.42 V down (kit's models at the
corner, series resistances read from operating points).
*Cause:* at a given length, the NMOS's conductance at ss, 0 C and its leakage at ff, 70 C rise together;
no size meets both the 50 ns budget at 0.48 V and the 0.25 LSB droop budget with the plate held at 0.05 V.
*Fix:* none; the row itself is met, since the step from VCM at 0.48 V is 20 mV and its error after S is
under 0.15 mV (settle_err_lsb 0.076 at ss_cold).

## comp_decide: 'timestep too small' at the crossings

*Failed:* at ff, 70 C, 1.08 V every run of comp_decide stopped at the first evaluation with 'timestep too
small' on the bench node bp; with steps of at most 1 ns the failure moved to ss, 0 C with typical and with
bcs passives (`signoff sim crossings/sar_adc_crossings.toml comp_decide`, extracted comparator).
*Cause:* each bottom-plate node of the bench hung between a 1 kOhm source resistor and the 1.2 pF array with
no capacitance of its own to ground, and the comparator's kickback reached it through the array.
*Fix:* 100 fF from each bottom plate to ground, the order of sar_cdac's own bottom-plate wiring, and a first
step of 5 ps with steps of at most 1 ns; all four crossings and the three corners run through, with
correct = 1 everywhere (`signoff sim signoff/sar_adc.toml comp_decide`).

## dac_bitstep: 0.39 % of ratio error at ff, 70 C, 1.08 V

*Failed:* dac_bitstep read ratio_err_pct = 0.39 at the crossing ff_hot_low, against 0.0005 at ff_hot.
*Cause:* at 1.08 V the off VREF switch of every bit has its gate only 0.08 V above VREF, and at ff, 70 C it
leaks about 1e-5 of VREF's AC test signal into its bottom plate; summed over 511 units that current was read
as the selected bit's charge. The converter's VREF is DC, so the weights themselves are not in error.
*Fix:* the bench measures the top plate's current with no bit selected and subtracts it, as a phasor, from
each bit's; ff_hot_low reads 0.0017 % and tt, ss_cold and ff_hot are unchanged to within 0.0003 %.

## dac_settle and sample: the comparator's gate current at ff, 70 C

*Failed:* at the crossings ff, 70 C at 1.08 V and at 1.32 V with wcs passives, dac_settle read 0.374 and
0.319 LSB and sample's droop 2.11 and 1.95 LSB, against 0.25 (`make crossings`).
*Cause:* the comparator's input device draws gate current while its gate sits well above its source: in
dac_settle the stand-in gate is held so throughout, in the converter the input pair is so for the rest of
each evaluation once the tail has discharged. About 0.5 nA drains a floating top plate held at 0.74 V
(0.45 mV/us). With the gate taken out of a scratch copy of dac_settle, ff_hot_low reads 0.011 LSB.
*Fix:* a tail that turns off once both branches have fallen was planned; a scratch experiment showed that
it would not stop the current, and sar_comp returns its branches to precharge instead (below, "sample:
droop, second attempt"). dac_settle's stand-in gate stays at full drive, so its crossing figures do not move.

## sample: 'timestep too small' with the extracted comparator

*Failed:* in the first whole sign-off run with the comparator extracted (`bash .ci/run` on a clean clone), the
sample bench stopped at ss_cold on 'timestep too small' at 27.8 us, in the clocked hold of the level 0.05 V,
so its three rows gave no value there; the same deck with a first step of 5 ps, or with steps of at most 10 ns,
stopped at the same point.
*Cause:* not isolated further: a clock edge of the hold after a long quiet step, with the extracted
comparator's extra nodes, beyond what gear integration at the default truncation-error bound could follow.
*Fix:* the bench sets trtol = 1 (the default is 7) after each reset, which restores the deck's options; set once
before the first reset it was lost and the same run stopped again. The level then runs through. The
crossings' sample figures in doc/crossings.md were taken before this change.

## comp_delay: seven minutes for thirteen evaluations

*Failed:* the first comp_delay deck, `tran 0.01n 200n` for each of its thirteen inputs, took 6 min 52 s at tt
(`signoff sim signoff/sar_adc.toml comp_delay --corner tt`, extracted comparator).
*Cause:* ngspice takes TSTEP as the largest step, so every evaluation cost 20000 steps of 10 ps, most of them
after both outputs had risen (by 39 ns at tt).
*Fix:* `tran 0.05n 120n`: the later output rises by 45 ns even at ss_cold, and the gain at tt moved from
1135.28 to 1134.60 ps/mV (0.06 %, every delay difference within 1.5 ps), in 1 min 19 s.

## comp_offset: a third of CI's processor time in one short search

*Failed:* the 30 mismatch samples of comp_offset at tt, with the three corners, took about 36 minutes of
processor time in each sign-off run (about 1.1 minutes a sample), more than any bench but convert, and the
model and agreement benches run the same deck at every corner.
*Cause:* each of the twelve evaluations of the search was simulated with steps of at most 0.05 ns over all of
its 172 ns, though the decision takes place in the first 20 ns after the clock edge.
*Fix:* steps of at most 0.2 ns, the truncation-error control still setting smaller ones at the edges. At tt
the sigma of the 30 samples is 3.916 mV against 3.921 mV, the systematic offset 0.024 mV against 0.073 mV
(one search step), and the 31 runs took 14 minutes of processor time (`signoff sim signoff/sar_adc.toml
comp_offset --corner tt`, extracted comparator, with other jobs on the machine).

## sample: a seventh of CI's processor time

*Failed:* the sample bench took about 12.5 minutes a corner, and with the model and agreement benches the sign-off
run no longer fitted in CI's 30 minutes on 8 cores.
*Cause:* fifteen single-ended levels, each a transient of six conversions, where the figures of the last run
(`bash .ci/run` on a clean clone) change smoothly with the level: settling is worst at +-0.025 V and +-0.03 V
(the weak-gate region), droop at +-0.45 V, and +-0.03 V and +-0.15 V lie within a few per cent of their
neighbours' figures.
*Fix:* the levels +-0.03 V and +-0.15 V are left out; 0, +-0.025, +-0.05, +-0.08, +-0.3 and +-0.45 V remain,
so the weak-gate points of the review (+-0.05, +-0.1 and +-0.16 V differential) are all still run.

## logic_reset: a register left out of reset read as defined

*Failed:* in the first version of the reset test, a copy of sar_ctrl with tout_q left out of its reset
branch gave unknown_outputs = 0, where 4 (tout in each of the four cases) was the known answer
(`python3 -m pytest tests/test_logic_reset.py`).
*Cause:* the clock ran from power-up, before reset. With the internal reset still X, Verilog's `if (!arst_n)`
takes the else branch, so tout_q was loaded with `tmode_q && cmp`, which is 0 whenever cmp is 0, before
reset was ever asserted. In the cases whose clock started low, the clock's first value (X to 0) was such an
edge too.
*Fix:* each case's clock is held, through an initialiser that makes no event, until reset is asserted, so
no register leaves X before reset; the bench also fails unless the outputs were unknown before reset. The
copies with tout_q and dout_q left out now give 4 and 40.

## logic_reset: Icarus' $countones on a function's result

*Failed:* the count of unknown outputs before reset read 42 and 41 of 33 outputs (`make logic_reset`).
*Cause:* Icarus Verilog 13 returns a wrong $countones of a function's result inside automatic tasks that run
concurrently under fork; the same call on a variable, or in a single task, is right.
*Fix:* the bench counts with a function of its own.

## testmode: two staircases of 96 full-core periods a sample

*Failed:* with the model and agreement benches added, the sign-off run's processor time (about 235 minutes)
no longer fitted in CI's 30 minutes on 8 cores; testmode took about 10 minutes a sample, of which the coarse
(41 levels over +-20 mV) and fine (about 21 levels) staircases were 58 and 38 full-core periods.
*Cause:* a staircase spends a period on every level whether or not its decision narrows the bracket.
*Fix:* a bisection in one transient. The run stops 10 ns after a falling edge, the DC input sources are
altered to the next level, and the run resumes, so the sample and the converter's state carry on; each level
is held two periods, since its decision shows on TOUT 1.5 periods after it is set. -25 mV, +25 mV and ten
halvings take 40 periods. At tt the three samples give offset_diff_mv 0.147, 0.049 and 0.000, against
0.152, 0.030 and 0.030 of the staircases, in 13 minutes of processor time for the three (`signoff sim
signoff/sar_adc.toml testmode --corner tt --samples 3`, extracted comparator). `make testmode` keeps the
tester's staircase.

## sample: droop, second attempt: the comparator returns to precharge once decided

*Failed:* sample_droop (0.25 LSB) read 0.30 LSB at tt and 2.30 LSB at ff_hot in the last CI run, and 2.11 and
1.95 LSB at the ff, 70 C crossings, with the sampling switches' own leakage within the row (first attempt, above).
*Cause:* confirmed by scratch decks outside the project. Operating points of one side of the input pair (both
2.5/1 um devices) at ff, 1.32 V, 70 C, gate at 0.95 V: 3.26 nA of gate current with source and drain at 0 V
(half to each, none to the body); 0.62 nA with the source at 0.1 V and the drain at 1.32 V; under 0.002 nA
once the source is at 0.8 V or above with the drain at 1.32 V, which is where precharge leaves them (the source
floats up to about 0.9 V). With the gate at 0.5 V it is at most 0.15 nA; with the gate at 0.05 V and the drain at
1.32 V, 0.038 nA flows the other way, into the plate. As built, each evaluation takes the branches and the
pair's source to 0 V about 15 ns after CK rises and leaves them there until CK falls: the 0.95 V input is at
full gate drive for about 190 ns a period. A transient of the schematic comparator with its inputs on sources at
0.95 and 0.5 V drew 0.35 fC a period from the 0.95 V input at ff_hot, 0.3 mV a period on the 1.2 pF plate; a
scratch copy of the sample deck at that level with ammeters in the plate's branches read -4.35 mV over B9..B0,
of which the comparator carried 4.2 fC and the switch 0.03 fC.
Two candidates in the same transient at ff_hot: a tail that turns off once the decision is taken left 0.14 fC a
period, since the pair's channel stays inverted and its drains and source, floating, only rise to 0.44 V by
sharing charge with the losing branch; returning the branches to precharge once the decision is taken left
0.001 fC a period. A shorter evaluation would need a change of the controller's clock; the self-timed
precharge gives the same within the comparator.
*Fix:* the self-timed precharge. sar_arbiter gains a done gate, DONE = NOT(!SB & !QLB | !RB & !QL | !CKB &
!DONEB): the grant pulse that sets or resets the hold latch sets DONE once the latch has turned over, and DONE
holds until CK falls. sar_comp's second clock stage is now CKI = NOR(CKB, DONE), so about 1 ns after each
decision the tails turn off, the branches precharge and the grant gates close while CK is still high. The set or
reset pulse outlasts the latch's turn-over by 0.35 ns at ff_hot and 0.8 ns at ss_cold (schematic); a first
version whose DONE followed SB or RB alone left 0.2 ns at ff_hot. The layout gains a row above the arbiter
(the done gate and the NOR) and grows to 14.04 x 27.65 um. Scratch sample deck at +-0.45 V, schematic
comparator: -4.35 and +0.22 mV at ff_hot become +0.23 and +0.43 mV, 2.34 LSB differential becomes 0.10.
Project runs (extracted comparator, the bench's tolerances below): droop_lsb 0.122 at tt, 0.161 at ss_cold and
0.084 at ff_hot (`signoff sim signoff/sar_adc.toml sample --corner CORNER`), met at every corner.

## comp_decide: the precharge skew no longer reached the precharge

*Failed:* with the self-timed precharge, comp_decide's skew pulses, 5 ns from each CK fall, came about 190 ns
after both VCDC outputs had fallen: the runs with AP held and with AN held both printed AN falling 0.16 ns
after AP, so the fall order was no longer inverted (tt, schematic, scratch copy of the earlier deck).
*Cause:* the precharge now starts when CKI falls, soon after the decision, not when CK falls.
*Fix:* each pulse starts when CKI falls and a bench RC on a copy of CKI ends it 5 ns later. AN now falls 3.6 ns
before AP with AP held and 3.8 ns after it with AN held (tt, extracted); a scratch copy of sar_arbiter with its
grant gates tied high gives correct_skew = 0, the product 1 at every corner and crossing.

## comp_decide and sample: 'timestep too small' from a NaN at clock edges

*Failed:* with the self-timed precharge (extracted comparator), a run of comp_decide at ff_hot (the run of the
fault fault_cmp_from_grant) stopped on 'timestep too small' in a decision, and six of sample's fifteen levels at
tt stopped at CK falls of the clocked hold, with the trouble reported on bp, vin or rst.
*Cause:* with `set ngdebug` ngspice reports a NaN in the solution at that point, after steps had doubled to
0.33 ns. More Newton iterations or a larger gmin do not help, and a restart from the same node voltages runs
through, so a rejected step leaves a NaN in the integration's history. Any small change of the trajectory
moves it: a 0.5 fF load on CKB alone cleared all six levels, so it cannot be designed out with certainty.
*Fix:* comp_decide sets trtol = 1 after each reset, as sample already did, and sample also sets reltol = 5e-5
(the configuration's is 1e-4). Both ran through at every corner and crossing. The tighter tolerance also bounds
the charge that the integration loses on a floating plate: for the earlier comparator alone with its inputs on
sources, reltol 1e-4 gave -0.15 fC a period at tt where 1e-6 gives +0.12 fC, against the 0.35 fC a period of
the droop above at ff_hot. sample now takes about 19 to 21 minutes a corner on this machine.

## dac_settle at the ff, 70 C crossings: the stand-in gate, replaced by the clocked comparator

*Failed:* dac_settle still reads 0.374 LSB at ff, 70 C, 1.08 V and 0.319 LSB at ff, 70 C with wcs passives.
*Cause:* the bench's comparator load is one input device with its gate on the plate and its source and drain on
ground, at full gate drive for the whole run; the drawn comparator now leaves that state about 1 ns after each
decision. In a scratch copy at ff, 70 C, 1.08 V with the bench's deck otherwise unchanged and trtol 1 and
reltol 5e-5, the stand-in reads 0.374 LSB, the extracted comparator clocked at 2.4 MHz in its place 0.049 LSB,
and the extracted comparator held in precharge 0.160 LSB (its floating tail node follows a 0.24 V step of the
plate only through leakage).
*Fix:* the bench's load is now the comparator itself, clocked at 2.4 MHz from the first step on (its other input
a reference plate reset to VCM with the side under test), each step 1 ns after a falling edge of CKC as the
controller makes it, and each error read 180 ns after the step against the level two periods later in the same
phase of CKC (the comparator in precharge both times); trtol 1 and reltol 5e-5 as in the sample bench, and steps
of at most 20 ns in place of 0.1 ns, so a run takes 45 to 95 s in place of 4.5 minutes. At ss_cold it reads
0.186 LSB (`signoff sim signoff/sar_adc.toml dac_settle --corner ss_cold`, extracted comparator), against
0.0043 with the stand-in; at the crossings 0.213, 0.123, 0.231 and 0.127 LSB at ss_cold_typ, ff_hot_low, ss_bcs
and ff_wcs (`signoff sim crossings/sar_adc_crossings.toml dac_settle`), all within 0.25 LSB.
The largest case is the step from VREF back to VCM. A scratch copy at ss_cold printing TOP in each half period
of that case read 501.193 mV before the first evaluation after the step, 500.997 mV after it and 501.012 mV
after the second: the first evaluation moves 0.19 mV and later ones 0.015 mV. With CKC held low the same case
reads 0.034 LSB. The comparator's pair is off in precharge, so its common source, left high by the plate's
earlier 0.74 V, is pulled down by the first evaluation and floats back only to the new plate's level less a
threshold; the plate keeps the charge of the pair's gate-to-source capacitance times that change (about 1 fF
times 0.24 V). A step up leaves no such trace (0.054 LSB), since the pair's source follows it. The converter
meets the same memory in every trial, and the convert and agreement benches, which run the comparator, hold it.

## agreement: a time reversal of the Icarus shim at ff_hot

*Failed:* with the self-timed precharge, the agreement bench at ff_hot stopped on its convert deck's log line
'Error: time reversal (4.6670216e-05->4.667018958e-05) in Icarus Shim VPI!', followed by d_cosim's note that
XSPICE's time was behind the co-simulation's (`signoff sim signoff/sar_adc.toml agreement --corner ff_hot`). The
deck had run to its end and printed all twelve codes.
*Cause:* d_cosim cannot take back the Verilog's time. When the controller's outputs change, d_cosim truncates the
analog step to just after their time; where ngspice then rejects that shorter step, it returns to a time before
the one the Verilog has reached, 27 ps here, 3.5 ns after a falling edge of CLK. The Icarus shim reports a
reversal that exceeds one tick of the Verilog's time precision, which was 1 ps.
*Fix:* the controller's timescale is 1 ns / 100 ps, and the kit's clock-gate model is compiled with the same
(rtl/rtl.mk): a tick of 100 ps. The controller's outputs follow its clock within 100 ps of their exact times,
against a 0.4 ns output delay and budgets of tens of ns; a sine sample's instant moves at most 0.007 LSB. A
reversal of more than 100 ps is still reported, and the agreement bench still fails on any error line.

## CI: the longest benches in series with the queue

*Failed:* the last CI run took 46 min 12 s against the 30 minutes aimed at (8 cores shared with two other
simulations; 39 min on landing). signoff queues benches in the order of the rows that need them, the locked rows
first: sample started 22 minutes in and ran 15 more, agreement ran its twelve conversions in one deck for up to
23 minutes, the model bench ran its four block decks one after another, the faults reran the model at every
corner after the whole run, and sar_comp's sign-off ran only after sar_adc's.
*Cause:* the processor time (about 230 minutes on a quiet machine) fits 8 cores in about 29 minutes, but the long
runs stood in series at the end.
*Fix:* the sample rows run the levels as three parts at once (`at = {part = [1, 2, 3]}`, 4 to 6 minutes each at
ff_hot against 14 for the whole) and come first among the project rows; agreement runs its twelve DC inputs as
three convert decks of four at once (326 s at tt, with its block decks beside them, against 893 s at ff_hot as
one deck); the model's block decks run at once; `make check` runs sar_comp's sign-off beside sar_adc's at nice
10. Tried and dropped: comp_offset with steps of up to 2 ns in place of 0.2 ns took 59 s in place of 103 s for
four samples and the nominal run, but moved one sample's offset from 5.79 to 10.42 mV (`signoff sim
signoff/sar_adc.toml comp_offset --corner tt --samples 4`), so the steps stay at 0.2 ns.
*Result:* with the block decks and the agreement's parts at full priority, the load stood near 19 on the 8 cores
and convert took 29 minutes a corner: that CI run took 38 min 29 s (commit cd73fb4). With the decks that a command
bench runs beside its first at nice 5 (model/spice.py), convert took 28 minutes and the run 34 min 20 s (commit
142ba6a); the last one, of commit c332e0b, took 34 min 46 s. The row ci_wall_time on signoff/pending stays open:
the processor time of a whole run was 245 minutes in the run of commit db31288 (measured, on a shared machine)
and is about 230 by the sum of the benches' single runs on a quiet one (an estimate), 29 minutes of 8 cores with
none idle; convert, the locked rows' deck of twenty conversions in one run, took 23 minutes at ff_hot alone
(`signoff sim signoff/sar_adc.toml convert --corner ff_hot`), and the faults' model runs come after the whole
run, so even a schedule with no idle core ends near 31 minutes.
*Later:* once convert ran its conversions as five parts at once at full priority and the agreement bench was
gone, CI took 16 min 18 s and 122.0 processor-minutes (`bash .ci/run` on a clean clone of commit f3f24b3, 8 cores,
nothing else running), and the row left signoff/pending.

## comp_delay: the losing output no longer rises

*Failed:* with the self-timed precharge, comp_delay printed no figure at any corner: at +-20 mV, and at smaller
inputs too, 'an output did not rise after CK' (`bash .ci/run` on a clean clone, extracted comparator).
*Cause:* the comparator now returns its VCDC to precharge about 1 ns after the arbiter has decided, so the losing
branch stops before its output reaches half the supply whenever the delay difference exceeds about 1 ns, which
is 1 mV and more at tt.
*Fix:* a bench source holds the comparator's done net at 0 V, so CKI follows CK as before the change and both
outputs run to the end of their discharge; the VCDC and its loads are the comparator's own. delay_gain_ps_per_mv
reads 1130.5 ps/mV at tt, 561.5 to 1686.5 over the corners, against 1135 / 1688 / 566 before the change
(`signoff sim signoff/sar_adc.toml comp_delay`).

## hold: 'timestep too small' in the supplies' ramp at ss_cold

*Failed:* in the same CI run the model and agreement benches failed at ss_cold: their hold deck stopped on
'timestep too small' 31.7 ns into the supplies' 100 ns ramp at the input 0.05 V (trouble with node vinp).
*Cause:* the same kind as the NaN at the comparator's clock edges (comp_decide and sample, above): a truncation-
error bound of 1 moved the stop to the input -0.9 V at 28.4 ns, and steps of at most 2 ns throughout avoided it
at twice the time. Starting each input from an operating point at full supply in place of the ramp failed at tt:
with the comparator's tail node floating in precharge, gmin and source stepping found no operating point at
-0.6 V.
*Fix:* a step-control source (a pulse on a resistor alone) puts an edge every nanosecond through the 100 ns ramp,
so no step there exceeds 1 ns, and later steps are as before. All thirteen inputs ran through at tt, ss_cold and
ff_hot in 108, 104 and 89 s (scratch copies of the deck with the model bench's corner headers), against 126 s
for the deck before at ss_cold.

## agreement: no operating point for a part at ss_cold

*Failed:* in the next CI run the agreement bench failed at ss_cold: the part of its convert deck that runs the
inputs 8 to 11 printed 'Dynamic gmin stepping failed', then true gmin and source stepping failed, and ngspice's
transient operating point finished; the run went on and printed its four codes (`bash .ci/run` on a clean clone
of commit 142ba6a). The bench failed on the first of those lines.
*Cause:* at the start the supplies are at 0 V while the DC staircase already stands at its first input, here
-0.231 V differential, so the operating point is that of an unpowered core with its inputs driven; with the whole
deck's first input, -0.897 V, it had been found directly in every run.
*First fix, withdrawn:* the staircase rose from 0 with the supplies. In the CI run after it (commit 9dd527d)
convert stopped at ff_hot on 'timestep too small' at 71.06 us, about 13 ns after a rise of CLK, in a comparator
decision, with the cause unrecorded: the NaN of the notes above, moved there by the changed start. The deck was
put back as it was, with which convert had run through at every corner in the two CI runs before.
*Fix:* the command benches take out ngspice's whole sequence of a recovered operating point (dynamic gmin, true
gmin and source stepping failed, the transient operating point started and finished successfully) before they
search a log for failures (model/spice.py, with tests). Every deck starts with its supplies at 0 V, so no latch
is powered at that point and the supplies' ramp sets each one, as after a direct solution; any other failed or
partial sequence still fails the bench.

## convert: 'timestep too small' in a comparator decision on other inputs
*Failed:* convert decks of four conversions from power-up on DC inputs that no bench used stopped with 'timestep
too small' (timestep 6.25e-20 s, 'cause unrecorded'). The part -0.950195312, -0.500976562, -0.000976562 and
+0.499023438 V stopped at tt at 11.0591 us, in B0 of its second conversion; the part +0.950195312, -0.499023438,
+0.000976562 and +0.500976562 V stopped at ss_cold at 9.8128 us, in B3 of its second conversion (scratch parts of
the deck as the agreement bench writes it, `signoff sim` at each corner). The same parts with the exact binary code
centres in place of the nine-decimal inputs ran through. Each stop came 17.4 and 21.1 ns after a rise of CLK, in an
evaluation at -1.2 and +0.3 mV with the previous decision 1 held: the VCDC branches at 0.5 to 0.6 V, the outputs
starting to rise, and the accepted steps grown to 1.5 and 2.3 ns. With `set ngdebug` ngspice reported 'node cmp is
nan' (cmp is the first node of the core in its matrix), and after the stop every device of the core read NaN. The
ss_cold part with its first input moved by 1 to 12 nV stopped in 3 of 12 more runs, at 12.31 and 16.06 us, again 21
to 22 ns after a rise of CLK.
*Cause:* no node loses its DC path. At the stop the only comparator node between two off devices is the done gate's
stack node x2_md2 (QL and RB high, at 1.07 V), and at a 2 ns step its capacitance of about 0.3 fF alone stamps
1.5e-7 S, 1e5 times what '.option rshunt=1e12' adds. A 1e18 Ohm resistor to ground from x2_md2, or from a DAC
driver node far from the comparator, let the tt part run through, while 1 TOhm on VREF, whose source holds it, left
the stop at 11.0591 us: any change of the matrix at a free node moves the trajectory, as 1 nV at an input does.
With rshunt=1e12 the moved ss_cold part still stopped in 1 of 12 runs (16.064 us), so rshunt only moves the stops.
A Newton iteration fails over a step of 1.5 ns or more while the comparator regenerates, and leaves a NaN from
which every shorter retry starts; a restart from the accepted node voltages runs through (above, the NaN at clock
edges). As ngspice's transient loop and its OSDI loader are written, a retry after a failed iteration takes the
kit's PSP devices from the last iterate, where the built-in devices predict from the accepted history. trtol is
already 1 in the whole-core decks, since ngspice lowers it to 1 wherever XSPICE devices are present, so setting it
changes nothing.
*Fix:* a step-control source in the convert deck, a source on a resistor alone with an edge every nanosecond
through the first 40 ns after each rise of CLK, so that no step of a decision exceeds 1 ns; the test-mode bench
gives its core decks the same source. The hold deck keeps the comparator's clock low and makes no decision. With it
the moved ss_cold part ran through in all 13 runs (0 to 12 nV, against 4 stops in 13 without it), and both parts
above ran through: codes 7, 246, 511, 776 and 0.7375 uW at tt, 1014, 248, 512, 776 and 0.5843 uW at ss_cold. The
part -0.754882812, -0.489257812, -0.354492188 and +0.481445312 V ran through with codes 111, 252, 323, 767 at tt,
112, 253, 324, 766 at ss_cold and 109, 251, 323, 768 at ff_hot. The convert deck's own first four inputs at tt gave
codes 35, 989, 122, 910 before and after, and 0.71523 against 0.71515 uW. The whole deck at tt (`signoff sim
signoff/sar_adc.toml convert --corner tt`) gave the twelve DC codes of the last CI run, dc_err_lsb 0.681 and 0.7402
uW, and the test-mode bench at tt gave offset_diff_mv 0.0488 and 0.0488 for samples 1 and 2, as in that run. The
cost is processor time: that part took 80535 Newton iterations over 25488 time points against 65283 over
17933 (+23 %; device evaluation is 85 % of the time), 164 s against 143 s on the shared machine (`rusage all`).

## Controller power: the fast corner's figure with the flow's default activity

*Failed:* the flow bench printed ctrl_power_uw = 12.80, the larger of OpenROAD's two report_power figures in the
flow's final report: the fast Liberty corner (1.32 V, -40 C) with the flow's default switching activity, which no
simulation had set. The datasheet took it for the typical one.
*Cause:* model/flow_report.py read the flow's own power section, and nothing of a conversion reached it.
*Fix:* after routing, the flow script runs the routed netlist (6_final.v on the kit's Verilog models) in Icarus
around the behavioural core of the logic bench, test low, over 200 conversions of random inputs from a fixed seed,
and checks every code (benches/ctrl_activity.sv); OpenSTA reads its VCD into the routed database with its SPEF and
the kit's typical Liberty, 1.2 V and 25 C (flow/activity_power.tcl). The bench prints ctrl_power_uw at typical,
ctrl_power_annotated_pct (under 90 % it exits 1), the clock, sequential and combinational groups (internal and
switching) and the leakage, and keeps the flow's figures as ctrl_power_default_slow_uw and _fast_uw. The steps take
about 1.5 s; the whole bench took 78 to 108 s on this machine, shared with other jobs. The Liberty is the kit's
under $PDK_ROOT (revision 0.1.4); the flow platform's copy (0.1.3) has other pin capacitances and read 12.37 against
12.56 uW on a trial VCD.

## Controller power: a VCD of the design's nets annotated only its ports

*Failed:* the first gate-level VCD, `$dumpvars(1, dut)`, gave OpenSTA activity on 37 of the 1,029 pins, the ports.
*Cause:* read_vcd takes each variable as the pin of its scope's path. The wires of the design's module match no
pin but the ports; each cell's pins are the port variables of that cell's own scope, one level down.
*Fix:* `$dumpvars(2, dut)`: all 1,029 pins annotated.

## Controller power: no delays in the gate-level run

*Failed:* OpenSTA's SDF of the routed design at typical (write_sdf) did not load in Icarus ($sdf_annotate with
-gspecify): 'Invalid DELAYFILE format', 'Chosen value not defined' for its triples without a typical value,
'Invalid/malformed COND', and 687 unknown nets without -ginterconnect.
*Cause:* Icarus's SDF reader takes less than OpenSTA writes.
*Fix:* the run has no delays (the kit's Verilog models give zero in their specify blocks), and it checks each
code against the ideal one and fails on any miss, so a race between levels of the clock tree would show: 200 of
200 codes are right. Its VCD holds no glitches. The transistor run below has them and agrees with OpenSTA on the
combinational group within 0.2 %, so they add little here.

## Controller power: three inputs in four above full scale

*Failed:* the energy bench's three conversions gave codes 1023, 1023 and 134.
*Cause:* the random input took 2^21 steps of LSB/1024, 4 V, from -1 V, so three inputs in four lay above +1 V.
*Fix:* 2^20 steps. Of the 200 codes of the flow bench's run, one is 1023; ctrl_power_uw moved from 8.61 to 8.67.

## Controller power: the flops' default internal-power groups counted on top

*Failed:* with the VCD of 200 conversions, OpenSTA read 12.61 uW at typical, 7.64 uW of it in the sequential
group, about 150 nW a flop.
*Cause:* in the kit's typical Liberty the CLK pin of sg13g2_dfrbpq_1 has six internal-power groups with a `when`
over D, RESET_B and Q, which cover every state that a flop reaches with RESET_B high, and a seventh without one.
The seventh holds the rise table of (D * RESET_B * Q) and the fall table of (D * RESET_B * !Q), 10.7 and 20.3 fJ at
0.0966 ns, a default for the states that no condition covers. OpenSTA's internal power of an input pin sums its
groups, each weighted by its condition's probability and a group without one by 1, so every flop gets the default
on top of the conditional groups: 15.5 fJ a clock transition, 74 nW at 4.8 M transitions a second, 3.8 uW for the
51 flops. The D and RESET_B pins of the flop, GATE of the clock gate, S of mux2, A_N of nand2b and B_N of nor2b
carry the same kind of default, 57 input pins of the library in all.
*First fix, withdrawn:* a copy of the Liberty without those defaults. On a trial of one conversion against
transistors its combinational group fell 7 % below them (6.08 against 6.56 pJ), since the conditions of mux2's S,
(A0 * A1) and (!A0 * !A1), and the single ones of nand2b and nor2b leave states in which only the default holds.
*Fix:* the flow script writes a copy of the kit's Liberty in which each such default has the condition that none
of the others holds, `!((c1) + (c2) + ...)` (model/liberty.py), and ctrl_power_uw is OpenSTA's reading of that
copy: 8.67 uW (clock 3.393, sequential 3.719, combinational 1.495, leakage 0.061), 100 % of the pins annotated.
The Liberty as it stands is still read and printed as ctrl_power_liberty_as_read_uw, 12.61 uW
(`signoff sim signoff/sar_adc.toml flow`). The controller's budget of 3.0 uW at typical is not met yet.
*Result:* `make ctrl_energy` (outside CI, 30 minutes) ran the routed netlist on transistors at tt (1.2 V, 27 C):
the kit's cells extracted from their layout by Magic (capacitance), the SPEF's 938 fF of wiring, ground and
coupling kept, each input through a buf_4 and each output loaded with 10 fF as the constraints set, over three
conversions of the gate-level stimulus (codes 914, 682 and 134, the same on both), and OpenSTA read that run's VCD:

| Energy a conversion, pJ | transistors | OpenSTA, Liberty as read | OpenSTA, defaults restricted |
|---|---|---|---|
| Clock | 16.52 | 17.02 | 17.01 |
| Sequential | 16.52 | 38.14 | 18.65 |
| Combinational | 7.87 | 8.11 | 7.89 |
| Total | 40.91 (8.18 uW) | 63.27 (+54.7 %) | 43.54 (+6.4 %) |

The transistors' figure is the right one; the restricted reading is 6.4 % above it and the Liberty as read 54.7 %.
What is left lies in the flops' conditional tables. A single sg13g2_dfrbpq_1 in the same bench, its clock an ideal
ramp of 0.0966 ns, draws 8.60 and 12.82 fJ on a rise and a fall while it holds 1, against the file's 10.68 and
20.76 fJ for (D * RESET_B * Q), and 8.67 and 12.70 fJ while it holds 0, against 10.44 and 10.37 fJ for
(!D * RESET_B * !Q). A clock cycle draws 21.4 fJ in either state; the conditional groups give 31.4 and 20.8 fJ,
and 62.4 and 51.8 fJ with the default added.

## ctrl_energy: the kit's schematic cells

*Failed:* the first trial of the single flop on the kit's schematic SPICE drew 7.2 and 12.0 fJ on a clock rise and
fall, holding 1.
*Cause:* the schematic has no wiring of the cell's layout.
*Fix:* flow/ctrl_energy.toml lists every cell of the routed netlist with `parasitics = "c"`, so signoff extracts
each from the kit's layout: 8.6 and 12.8 fJ. A cell that the flow starts to use must join that list; the bench
names it and fails.

## Model: the comparator's memory of the bit steps (E3)

*Failed:* the model could not see the comparator's memory. From the dac_settle note above (0.19 mV on one plate
after a step from VREF back to VCM), the release review expected every decision after the MSB step to see the
input shifted by about 0.19 mV, so that codes 511 and 512 (and those at +-0.5 V) widen by about 0.1 LSB.
*Cause:* the pair's common source is common to both plates, so nearly all of the charge that the first
evaluation after a step moves is common mode; dac_settle holds its other input at a reference plate and reads
one plate alone. With both arrays stepped as in a conversion (scratch decks of the memory deck's bit-8 case
printing each plate, extracted comparator), each plate moved 0.42, 0.38 and 0.36 mV at tt, ss_cold and ff_hot over the
evaluation after the bit-8 step, and TOPP - TOPN moved 0.005 to 0.006 mV, with the same sign whichever plate
stepped down. That part follows the extraction's wiring from the source to INN (0.298 fF) and to INP
(0.258 fF): 0.04 fF times the source's fall of about 0.2 V over 1.25 pF is 0.006 mV. On a whole conversion of
code 512, the evaluations moved TOPP - TOPN by about 0.01 mV in all.
*Fix:* the block deck benches/comp_memory.sp clocks the comparator as a conversion does and prints the memory
of the bit-8 and bit-7 steps each way (doc/model.md); the model adds the memory of every step to each later
decision and prints noise_memory_mv. At tt (`signoff sim signoff/sar_adc.toml model --corner tt`): memory
+0.0058 / +0.0057 mV for bit 8 down / up, +0.0023 / +0.0023 mV for bit 7, noise_memory_mv 0.0000; SNDR 59.80 dB
before and 59.81 dB after, DNL 0.255 and 0.259 LSB, INL 0.494 and 0.491 LSB. The transitions at +-0.5 V move by
0.003 LSB.

## comp_memory: the deck's options undone by its reset

*Failed:* the first cuts of the memory deck stopped on 'timestep too small': at tt at the bit-8 step itself
(1 ns after CKC's falling edge with 2 ns edges, trouble with vvcm's branch), and, with the step 3 ns after the
edge and 5 ns edges, at ss_cold 16 ns into the evaluation after the step, as the self-timed precharge ended it
(trouble with node vinn). The figures did not change at all with the deck's `option trtol=1 reltol=5e-5`.
*Cause:* the option stood before the loop, and each `reset` after alterparam restores the header's options, so
every case ran at reltol 1e-4 and the default truncation-error bound: the NaN of the notes above. With those
options one of four scratch runs at ss_cold with the deck's gain parameter moved (0.030 to 0.044) stopped again.
*Fix:* the option is set after each reset. The deck then ran through at every corner and in all four moved runs
at ss_cold, in 60 to 70 s a corner; its figures agree within 0.0001 mV with reltol 1e-5 and with steps of at
most 10 ns in place of 20.

## transitions: the fine interval read a hair wider than its step

*Failed:* in the first run at tt that went through, the search for 255|256 repeated its fine grid until it
stopped with 'no transition within 2 moves of the grid'.
*Cause:* the search took the inputs that the convert deck prints at its sampling instants, to six digits; the
interval came out 98.0 uV against a step of 97.66 uV, so it was taken as unfinished.
*Fix:* the search keeps the inputs that it wrote, fails a deck that printed others (more than 2 uV away), and
takes an interval of up to 1.5 steps as the step; its test decks print their inputs to six digits.

## transitions: 'timestep too small' in a search deck at tt (E4)

*Failed:* the first run at tt stopped in the coarse deck of 767|768 on 'timestep too small' at 20.64 us, in B1
of its fourth conversion (input +0.48307 V), with the cause unrecorded; the bench failed there, as it should.
*Cause:* the whole-converter transient's stop on new inputs (E4; convert: 'timestep too small' in a comparator
decision on other inputs, above).
*Fix:* none in this bench: the search decks are the convert deck's, whose step control now holds every decision
to steps of 1 ns. Before that came in, a scratch copy with '.option rshunt=1e12' in the sign-off options ran
through at tt, and the bench on the inputs of the corrected model ran through at every corner; with it, the same
figures to the last digit.

## Model: the comparator's offset with the wrong sign

*Failed:* at ff_hot the transitions bench found 767|768 0.125 LSB from the model's, and at every corner the
model's 511|512 lay on the other side of 0 V from the transistors': -0.072, -0.028 and -0.072 mV at tt, ss_cold
and ff_hot against +0.075 (the scratch run with rshunt), +0.021 and +0.075 mV.
*Cause:* comp_offset prints the input at which the decision turns from 0 to 1, and the model added that figure
to the comparator's input, where the comparator adds its negative.
*Fix:* the model takes v_os = -offset_mv (model/blocks.py, with a test). Recomputed from the same block decks, the
model's 511|512 lies at +0.075, +0.021 and +0.074 mV, within 0.001 LSB of the middle of the transistors'
intervals. The worst draw's SNDR at tt moved from 59.81 to 59.78 dB, since each draw's offset is drawn about
the systematic one. `make transitions` then ran through at every corner in 18 min 16 s (50 processor-minutes),
the corners in turn, each on three cores. The model lies within 0.1 LSB of the transistors at all nine
transitions, the worst 0.075 LSB (767|768 and 255|256 at ss_cold and ff_hot), each difference found to
0.05 LSB.

## convert: its parts held back by their niceness under CI's load

*Failed:* in a trial of the whole check on a clean clone (`bash .ci/run` at nice 10 beside other simulations),
the convert bench took 26 min 24 s at ss_cold, against 2.5 minutes alone (`signoff sim signoff/sar_adc.toml
convert --corner ss_cold`), and ended last.
*Cause:* its parts after the first ran at nice 5, as the decks beside a command bench's first deck do, so under a
load of about 20 on 8 cores they took only what every other bench left, while the whole bench waits for its
slowest part.
*Fix:* the five parts run at full priority (model/convert.py); only the model's block decks beside them are
niced.

## Controller power: every flop clocked in every period

*Failed:* the controller drew 8.67 uW at typical (flow bench, restricted Liberty reading, 200 gate-level
conversions): 3.39 uW in the clock tree and 3.72 uW in the flops, against a budget of 3.0 uW (architecture,
Budgets). 52 flops took every edge of a 2.4 MHz clock while their outputs changed about 0.1 times a period; the flow
added one clock inverter a flop and twelve clock buffers.
*Cause:* one clock for everything. A flop's clock pin takes about 32 fJ an edge whether its output moves or not,
and the register held its information twice (a SAR register beside the DAC-control flops, a phase counter beside
rst, smp and ckc_en).
*Fix:* rtl/sar_ctrl.sv, each register group behind its own clock gate (the kit's sg13g2_lgcp_1 on clk) and one
inverter: the frame (rst, smp, ckc_en, eoc, the mode) at three edges of twelve, the synchronisers at two, the
capacitors in three groups of three bits at four, the result at one, the test-mode counter only in test mode. The
decisions d9..d1 are dn[8:0], and the period of a normal conversion is read from smp, ckc_en and the capacitors
already set, so the SAR register and the phase counter are gone: 42 flops. First cut (a gate and an inverter a
capacitor, nine in all, and the flow as it stood): 4.56 uW, 3.23 uW of it in the clock. A disabled clock gate
costs 38 nW of internal power at its clock pin, about what a flop clocked every period costs, so the capacitors
went into three groups (six flops a gate, four edges a conversion) and the synchronisers into their own group.
The outputs of one run of the sequence were compared, every output at every clock and input change, with those of
the controller before the change (commit 3192a96) in an Icarus bench outside the project over 400,000 random
changes of cmp, test and rst_n, away from the clock edges, at three seeds: no difference.

## Controller power: the flow's clock tree and its cloned inverters

*Failed:* with the gated RTL the routed netlist held 18 inverters for the nine capacitor groups, 10 for dout, 9
for the frame and 5 for the test group, and 46 clock buffers: a tree of three on clk and one of three on each
gated net of two to ten flops.
*Cause:* the flow runs repair_clock_inverters before CTS, which clones a clock inverter next to every flop that it
drives, and TritonCTS builds an H-tree with a root and two leaf buffers on any clock net of more than one sink,
with delay buffers to balance the gated branches; the port buffers and a core at 40 % utilisation lengthened every
clock net (132 um a sink on average).
*Fix:* flow/config.mk and flow/pre_cts.tcl: the branch inverters are dont_touch before CTS (no clones), CTS is
pointed at ckc, which has no sink, so it builds no tree (clk drives the eight clock gates, each inverter at most
eight flops, within the Liberty's fanout limit; dout's ten flops have two inverters), the inputs are buffered
(the comparator drives one cell input) and the outputs are not, and the core is at 65 % utilisation. Trials on the
same RTL: no clone and a tree of buf_1 2.90 uW; CTS on clk alone 2.63 uW; no tree 1.97 uW. The flow bench now
reads 1.92 uW, 0.65 uW of it in the clock (the gates and their inverters), with 0 violations and the clock-gating
checks met at slow and fast. Without buffers the clock input's net, 68 fF of pins and wiring, is charged by the
clock's driver: 0.24 uW at 1.2 V and 2.4 MHz, printed as ctrl_clk_input_uw beside the controller's figure. With
another seed and 300 conversions the reading was 1.96 uW. `make ctrl_energy` on the gated controller (three
conversions on the kit's extracted cells with the SPEF's wiring, tt): 9.417 pJ a conversion, 1.883 uW, against
which OpenSTA's restricted reading of the same stimulus is 3.4 % high and the Liberty as read 40.6 % high. Its
gate-level bench had lacked the include path of the controller benches' shared file since that file was made, and
now has it.

## Controller: rst from an inverter behind a flop

*Failed:* in the routed netlist the output rst came from an inverter: synthesis stored !rst in a flop that resets
to 0, since the kit's reset flops clear Q.
*Cause:* rst must be 1 under reset; the flow's synthesis maps a flop that resets to 1 onto a clearing flop and an
inverter.
*Fix:* rst is the Q_N of an explicit sg13g2_dfrbp_1 whose reset clears Q. Every output of the routed netlist is
now driven by a flop (ckc by its clock gate); the check was a script over 6_final.v outside the project.

## convert: the standby window held the comparator's settling

*Failed:* the first cut of the restart part averaged the supplies from 20 us into the 100 us stop. In a scratch
run of the part's deck alone at tt with its supply currents written out (schematic switches and DAC, extracted
comparator), VCM's mean |I| was 0.057 nA 1 to 2 us into the stop, 0.082 nA over 20 to 40 us and 0.084 nA over
each 20 us from 40 to 100 us; VDDA's current 2.961, 2.963 and 2.966 nA.
*Cause:* after the last edge the comparator's tail node (x1.s: 0.612 V 5 us into the stop, 0.561 V at 20 us,
0.554 V at 60 us) and the arbiter's stacked nodes, each between devices that are off, settle by leakage alone,
and the current that the top plates draw from VCM through the reset switches follows the tail node.
*Fix:* the window leaves out the stop's first 40 us and ends at its end, and the bench prints VDDA's and VCM's
current over each half of the window beside the figures. At tt (`signoff sim signoff/sar_adc.toml convert
--corner tt`) the halves read 2.96577 and 2.9659 nA, and 0.083869 and 0.083917 nA.

## convert: the standby current at ss_cold depends on the conversions before the stop

*Failed:* at ss_cold the restart part with two conversions before the stop (+0.2164 V, then -0.918 V) gave
VDDA 0.509 nA and VCM 0.452 nA, and with one (-0.918 V) 0.226 and 0.099 nA (`signoff sim
signoff/sar_adc.toml convert --corner ss_cold`, code 26 before the stop in both, the halves of the window within
0.1 %). At tt and ff_hot the two histories give the same figures to four digits (2.966 and 0.0839 nA at tt,
111.78 and 2.918 nA at ff_hot, the second from a scratch run of the part's deck alone).
*Cause:* at 0 C the arbiter's stacked nodes and the VCDC's tail keep what the earlier evaluations left for far
longer than the stop: 70 us into it the arbiter's x2.md1 sat at 1.084 V after one conversion and 0.969 V after
two, and the top plates 2.6 uV above VCM and 11.6 uV below it (scratch runs of both decks at ss_cold with every
node saved). The reset switches carry the difference as VCM's current.
*Fix:* none in the circuit, since the currents are below 1 nA either way. The rows standby_current and
standby_power report tt and ff_hot, where the figure does not depend on the history; the bench's ss_cold
figure is the state after its one conversion, not a settled leakage.

## convert: the restart part's processor time

*Failed:* the first restart part (two conversions before the stop) took 138 s of processor time at ss_cold
against 157 s for a part of four conversions (each deck alone in ngspice), and the bench's wall time at
ss_cold rose from 169 s without it to 194 s with it (`signoff sim signoff/sar_adc.toml convert --corner
ss_cold`, on 8 cores shared with other work).
*Cause:* its 40 clocked periods cost nearly as much as a part's 52, while the 240 quiet periods of the stop
cost little, and the bench already runs nine decks (five parts and four block decks) on eight cores, so a deck
added slows the others for as long as it runs.
*Fix:* one conversion before the stop, 28 clocked periods. Run back to back with the bench without the part, the
bench took 191 s at ss_cold against 188 s, the restart part ending 108 s after the start and the five parts
172 to 189 s after it.

## Controller standby: the stopped clock read at its SDC clock's rate

*Failed:* OpenSTA's first reading of the stopped state, the routed design at typical with its constraints and the
10 us gate-level VCD of the clock held low in R after two conversions, gave 4.42 uW of internal and 1.78 uW of
switching power beside 59.6 nW of leakage, for a window that holds no transition. read_vcd warned that the pin clk
of clock CLK has no VCD transitions.
*Cause:* OpenSTA gives every pin of a clock network its SDC clock's rate unless an activity has propagated to it,
and it never seeds the clock's own pin from the VCD. Deleting the clock after read_vcd crashed report_power.
*Fix:* with CLOCK_STOPPED set, flow/activity_power.tcl reads no constraints and defines a virtual clock on no pin,
which read_vcd needs. Every pin then takes the VCD's activity: on the same VCD, 0 internal and 0 switching power
and 59.18 nW of leakage. The flow bench fails when the window's internal and switching power exceed a thousandth
of its leakage (model/flow_report.py).

## Controller standby: a clocked prefix too slow for CI

*Failed:* the first transistor run of the stopped state, two conversions from reset at 2.4 MHz with the supplies
ramped from 0 and reltol 1e-4, had not ended after the 10 minutes that flow/ctrl_standby.toml allows. Its first
3 us alone took 181 s (2,176 time points, 8,250 Newton iterations, three quarters of the time in the devices'
evaluation).
*Cause:* each clock edge costs a few hundred Newton iterations of all 3,028 transistors (PSP through OSDI, about
16 ms an iteration), whatever the time between edges, so a time-compressed stimulus would save little.
*Fix:* the run stops after one conversion, and in the bench's standby mode the clock rests low under reset. The
supplies are on from the start, under reset, and the configuration sets reltol 1e-3 and KLU. The run at tt took
9,263 iterations over 2,023 time points in 159 s and read 59.143 nW; reltol 1e-4 read 59.135 nW over the same
part of the hold in 389 s (with 0.5 ns source edges). With the supplies' ramp, reltol 1e-3 stops with 'timestep
too small' in the ramp. Trapezoidal integration rings on the group supplies (+-12 uA that cancel).
*Also failed:* with source edges of 1 and 2 ns in place of the energy bench's 0.05 ns, reltol 1e-3 stopped with
'timestep too small' inside a clock edge, after steps of 0.2 to 0.4 ns had grown while the input ramped (compare
the NaN at clock edges above; no NaN was looked for here). trtol 7 or 30, SPARSE or KLU, rshunt 1e14 and a
netlist without the SPEF's capacitance stopped as well. A step-control source (0.1 ns steps for 2.5 ns after
each input change) ran through at twice the cost. With 0.05 ns edges the ramp is over in one or two steps, and
its end, a breakpoint, restarts the step small. Both corners ran through with one conversion and with two.
*Result:* `bash flow/run_flow.sh`, the stopped state at the end of the first conversion after reset (code 454):
ctrl_standby_liberty_nw = 59.35 at the typical Liberty corner (1.2 V, 25 C), and on the kit's schematic cells
ctrl_standby_tt_nw = 59.14 and ctrl_standby_ff_hot_nw = 2109.74. The kit's fast Liberty (1.32 V, -40 C) reads
129.8 nW on the same VCD. The transistor runs add about 5 processor-minutes (4.8 and 5.5 in two runs) and 140 to
160 s of wall time to the flow bench (two corners at once).

## Controller standby: the supply current settles for microseconds

*Failed:* a hold of 1 us after the clock's last edge read 62.1 nW at tt over its second half.
*Cause:* the supply current decays for microseconds after the last edge. In a hold of 57 us it read 66.4 nW over
0.2 to 0.5 us, 60.2 nW over 1 to 2 us, 59.1 nW over 5 to 10 us and 59.0 to 59.1 nW over each 10 us after that.
The nodes that hold it were not traced.
*Fix:* the hold is 10 us, and its mean is taken over the second half.

## DAC layout: no way out of the array for the top-plate trunk

*Failed:* the drawn array's top plate could not reach the right edge as planned. On the ring's 3.28 um pitch
the TopMetal1 pads of two neighbouring ring units leave 2.02 um between them, and a TopMetal1 trunk needs
1.64 um of width and 1.64 um of space on each side. A TopMetal2 bridge over the ring needs a 1.9 um TopMetal1
landing for its TopVia2, and the outer column's strip has exactly the 1.64 um minimum space to the ring's strip.
*Cause:* a ring on the array's pitch all round has no gap for a TopMetal1 line.
*Fix:* the ring unit at the trunk's place, beside the top row's last column, is left out (99 ring units, and
circuits/sar_cdac.sp has the same). The trunk continues the bar over the top row through that place to the TOP
port on TopMetal1; the ring's plates and strips stay joined round the other way.

## DAC layout: Metal1 islands at the narrow devices

*Failed:* the first DRC of sar_cdac (`signoff run signoff/sar_cdac.toml --only drc`) found 130 M1.d (minimum
area) and 130 M1.b (space or notch) errors in the switch row, and three M2.d and one M3.d at the supply links'
via stacks.
*Cause:* for a finger under 0.3 um the kit's PCell draws a source or drain's Metal1 0.02 um inside its 0.3 um
contact pad, and the layout script's wires began at the pad's edge, leaving 0.02 um gaps. The via stacks' own
Metal2 and Metal3 pads (0.29 x 0.2 um) are under the minimum area where nothing else joins them.
*Fix:* every source and drain wire starts at its device's middle, and lone via pads are 0.4 x 0.4 um.

## DAC layout: the MSB's VCM gate drawn with 1 um fingers

*Failed:* `signoff extract signoff/sar_cdac.toml sar_cdac` reported 73 NMOS in the layout against 72 in the
schematic (parallel ones as one), with an NMOS of bit 8 between B8 and VCM whose gate matched no net.
*Cause:* the kit's PCell takes w as the total width of all fingers. The script gave it the finger width (2 um)
with ng = 2, so both VCM devices of bit 8 came out as two 1 um fingers, and the poly bridge between the fingers,
placed for 2 um, missed them.
*Fix:* the script gives the PCell the total width and places rows and bridges by the finger width.

## DAC extraction: the small bits' units heavier than the others

*Failed:* the first extracted array matched, but `signoff sim signoff/sar_cdac.toml dac_bitstep --corner tt
--out build/bitstep_tt` (extracted) read ratio1 = 1.9869, ratio2 = 4.0037, ratio3 = 8.0061, ratio4 = 15.769 and
ratio8 = 252.12: the units of the small-bit column were 1.5 % heavier than the bit columns' (0.02 to 0.04 fF
more top-plate coupling each). The DNL that these weights give is -0.43 LSB at the 255 to 256 transition.
*Cause:* the extraction couples the top-plate strips to a bottom-plate bus wherever the bus crosses a gap
between two plates. A bit column's bus crosses one gap a unit, but the small bits' Metal4 tracks crossed up to
eight (b0, from row 7 to the channel), and b2 and b3 were tapped on Metal5 tabs beside the strips. Trials on a
copy of the script showed the coupling following the track's row and position, and not the net's name.
*Fix:* every bus runs on Metal2, tapped by a via stack in its plate's margin, without tabs. b0 and b1, whose
tracks cross the most gaps a unit, lie in the margins outside the strip; b2, b3 and VCM under it, tapped in the
margin below the MIM. The extracted coupling a unit is now 0.2504 fF in the bit columns and 0.2585, 0.2620,
0.2585 and 0.2552 fF for b0 to b3.
*Also failed:* tracks beside the plates, in the gap between two columns, couple more than tracks under the
strip, since nothing covers them along the column: a trial with b2 and b3 jogged on Metal4 to tracks there read
0.2756 and 0.2721 fF a unit, and Metal5 tabs reaching into that gap did the same for the units that carried them.

## DAC extraction: bit 8 light from the ring beside it

*Failed:* with the buses on Metal2, the same bench read ratio8 = 255.02 against 255.21 that the other bit
columns' units give: a DNL of -0.22 LSB at the 255 to 256 transition.
*Cause:* a unit's plate takes fringe from its neighbouring columns' strips as well as its own, and the ring's
strips are on VSS. The two outer columns, both bit 8, lost 0.014 fF a unit; a trial with the outer bit-8 and
bit-7 columns swapped moved the loss to bit 7.
*Fix:* the outer columns' strips are widened outwards by 0.19 um, as far as the ring's column strips, moved out
by 0.19 um over their pads, allow, and their plates by 0.06 um. Bit 8's units now carry 0.2505 fF each against
0.2504 fF, and the weights give a DNL of -0.040 LSB at the 191 to 192 transition, INL -0.038 LSB (tt).

## Switch layout: a buried-layer notch at the well's end

*Failed:* the first drawn sar_sw failed the kit's DRC with two NBL.a errors (nBuLay narrower than 1.0 um) at the
left end of the PMOS row's well (`signoff run signoff/sar_sw.toml --only drc`).
*Cause:* the deck derives a buried layer from NWell, 1 um inside its edges, and merges it with the nBuLay that the
kit's ntap1 PCell draws around its own well. The first well tie sat 0.3 um from the well's end, so the merged shape
had a step of 0.54 um between the tie's nBuLay and the derived one.
*Fix:* the well ties sit at least 1.3 um inside the well's ends (layout/sar_sw.py), so each tie's nBuLay lies
within the derived one's width.

## Switch layout: minimum Metal1 and Metal2 areas at two vias

*Failed:* the same DRC run reported M1.d at the NOR's IB drain (a 0.3 um NMOS whose contact column and via pad
together held 0.06 um^2 of Metal1) and M2.d at the Metal1-to-Metal3 via stack on the NOR's PMOS drain.
*Cause:* a via on a narrow device's contact column, or a stacked via, leaves an island below the minimum area
(0.09 um^2 on Metal1, 0.144 um^2 on Metal2).
*Fix:* a 0.3 um x 0.32 um Metal1 patch on the NMOS drain and a 0.38 um square Metal2 pad in the via stack. DRC is
then clean and LVS matches (`signoff run signoff/sar_sw.toml`).

## sw_settle: the settling error read at a third of its value

*Failed:* the first sw_settle deck, at the configuration's reltol of 1e-4, read settle_err_lsb = 0.046 at ss_cold
on the extracted switch (`signoff sim signoff/sar_sw.toml sw_settle --corner ss_cold`); the same deck at reltol
1e-6 read 0.120.
*Cause:* the error is a few hundred microvolts on a plate at 0.5 V, the size of the error that the solver's
tolerance allows at each time point. At 0.08 V differential after the opposite extreme the deck read 0.0433 LSB
at 1e-4, 0.1014 at 1e-5, 0.1205 at 1e-6, 0.1243 at 1e-7 and 0.1244 at 1e-8 (scratch copies of the deck, ss_cold,
extracted switch).
*Fix:* the deck sets reltol 1e-7 after each reset; each corner takes about 35 s.

## sw_settle: the first set of inputs missed the peak

*Failed:* the first committed inputs (0.04, 0.08, 0.1, 0.5 and +-1.0 V differential) gave 0.1243 LSB at ss_cold
on the extracted switch (`signoff sim signoff/sar_sw.toml sw_settle --corner ss_cold`); the deck run on other
inputs (a scratch copy at 0.02, 0.06, 0.12, 0.2, -0.04, -0.08, 0.9 and -0.5 V) gave 0.1253 at 0.06 V, and a second
copy (0.03, 0.05, 0.07, 0.09, -0.06, 0.3, 0.7 and -0.9 V) 0.1279 at 0.07 V.
*Cause:* the error peaks where one side sits near 0.535 V and the other near 0.465 V, between two of the inputs.
*Fix:* 0.06 and 0.07 V are in the set; 0.065 and 0.075 V read 0.1275 and 0.1269, within 0.4 % of the peak, and
`signoff run signoff/sar_sw.toml` reads 0.1279 at ss_cold.

## Sampling settle: read low at the sample bench's tolerance, and over the limit on the drawn blocks

*Failed:* with the DAC array, the switches and the comparator all extracted (commit e9ce8d2), the sample bench at
ss_cold read settle_err_lsb 0.0022 / 0.209 / 0.217 LSB in parts 1 / 2 / 3 at its relative tolerance of 5e-5
(`signoff sim signoff/sar_adc.toml sample --corner ss_cold`), and 0.0004 / 0.267 / 0.277 LSB at 1e-7 (`make
sample_fine`, the same deck with `--at rtol=1e-7`), against the row's 0.25 LSB. The block bench of the switch
alone had shown the same: 0.046 LSB at 1e-4 against 0.124 at 1e-7.
*Cause:* the figure is a difference of two held values, each the end of an exponential approach; at 5e-5 the
integration's error in that approach is a quarter of the figure. The row was judged at a tolerance that read it
low, on the schematic array as well (its last CI figures, 0.10 at ss_cold, are of that kind). On the drawn array
the figure itself is over the limit: near VCM at ss, 1.08 V, 0 C both devices of the inner gate are weak, and the
array presents about 1.37 pF a side, 10 % more than the schematic's units (its extracted bit weights carry
0.25 fF of bottom-plate wiring a unit, and its top plate 38 fF to ground).
*Fix of the bench:* benches/sample_settle.sp measures the settling alone, the same network and held values
without the clocked holds, at 1e-7: 0.277 LSB at ss_cold (d = 0.1 V), about 4.5 minutes a corner
(`signoff sim signoff/sar_adc.toml sample_settle --corner ss_cold`). Row sample_settle reads it; the sample bench
keeps memory and droop, which its tolerance bounds (memory 0.011 to 0.016 LSB at 5e-5 against 0.012 to 0.019 at
1e-7, droop 0.131 to 0.161 against 0.131 to 0.151, ss_cold, the runs above). On other inputs than its own (a
scratch copy of the deck with d = 0.07, 0.09, 0.11, 0.2 and 0.4 V, ss_cold, commit acfc0b6, after the inner
NMOS's widening below) it read 0.084 LSB at d = 0.07 V, against 0.091 at d = 0.05 V on its own set in CI.

## sample: the settling error over 0.25 LSB at ss_cold on the drawn array

*Failed:* with the DAC array, the switches and the comparator all extracted, `signoff sim signoff/sar_adc.toml sample
--corner ss_cold --at rtol=1e-7 --out build/sample_fine` (`make sample_fine`) read settle_err_lsb 0.0004, 0.267 and
0.277 in parts 1, 2 and 3 against row sample_settle's 0.25 LSB. The error sat below VCM: one side's plate was left
0.42 mV short at 0.475 V, 0.51 mV at 0.45 V and 0.23 mV at 0.42 V, against 0.10, 0.03 and 0.004 mV at 0.525, 0.55 and
0.58 V.
*Cause:* below VCM the inner gate's NMOS carries the gate alone, and at 0.4/0.13 um it was too weak there: the gate
was weakest at 0.48 V, 53.5 kOhm at ss, 1.08 V, 0 C (NMOS 87 kOhm, PMOS 140 kOhm; operating points of the schematic's
two devices). With the drawn array's 1.37 pF a side and its VCM gates in the loop the plate settled with about 90 ns
at 0.45 V, 4.6 time constants in the 417 ns of S.
*Fix:* the inner NMOS is one 0.6/0.13 um finger (circuits/sar_sw.sp, layout/sar_sw.py). The gate is now weakest at
0.49 V, 38.7 kOhm; at ff, 1.32 V, 70 C the NMOS leaks 77 pA into a plate at 0.05 V, against 52 pA. Width buys more
conductance for its leakage than length: at 0.47 V and ss, 1.08 V, 0 C an NMOS conducts 0.28 uS per pA of its leakage
at ff, 70 C at 0.4/0.13 um, 0.32 at 0.6/0.13 um and 0.35 at 0.8/0.13 um, but 0.28 as two 0.4/0.13 um fingers and 0.29
and 0.27 at 0.4/0.15 and 0.4/0.18 um (the kit's models, one device at a time). Runs on the extracted switch, array and
comparator, at rtol 1e-7:

| Run | settle_err_lsb | memory_lsb | droop_lsb | droop_idle_lsb |
|---|---|---|---|---|
| `signoff sim signoff/sar_adc.toml sample --corner tt --at rtol=1e-7 --out build/sample_fine_tt` | 0.0004, 0.0010, 0.0006 | 0.0003, 0.0006, 0.0006 | 0.105, 0.106, 0.037 | 0.155, 0.096, 0.020 |
| `signoff sim signoff/sar_adc.toml sample --corner ss_cold --at rtol=1e-7 --out build/sample_fine` | 0.0008, 0.090, 0.055 | 0.0024, 0.0018, 0.0011 | 0.157, 0.120, 0.036 | 0.126, 0.080, 0.025 |
| `signoff sim signoff/sar_adc.toml sample --corner ff_hot --at rtol=1e-7 --out build/sample_fine_ff` | 0.0003, 0.0002, 0.0007 | 0.0029, 0.0036, 0.0036 | 0.110, 0.018, 0.008 | 0.195, 0.043, 0.007 |

The figures are parts 1, 2 and 3. Before the change the same ff_hot command (`--out build/base_fine_ff`) read
droop_lsb 0.067, 0.025 and 0.010 and droop_idle_lsb 0.161 in part 1, and the ss_cold one droop_lsb 0.151, 0.131 and
0.030. At the bench's own tolerance, as CI runs it, `signoff sim signoff/sar_adc.toml sample --corner ff_hot --at
part=1 --out build/sample_ci_ff` reads droop_lsb 0.095 (droop_idle_lsb 0.194). `signoff run -j 2 signoff/sar_sw.toml`
ends SIGNOFF PASS, with sw_settling 0.0006, 0.026 and 0.0001 LSB at tt, ss_cold and ff_hot (0.128 at ss_cold before).
TOP carries 0.98 fF of extracted wiring (0.40 fF of it to MID) and 0.96 um^2 of junction, against 0.95 fF and 0.90
um^2 (`signoff extract signoff/sar_sw.toml sar_sw`). The outer NMOS opens 0.94, 1.02 and 0.94 ns after the inner NMOS
at tt, ss_cold and ff_hot (a transient of the extracted sar_sw alone with 1.4 pF on TOP, 50 % crossings of ID and
SD2), as before. The architecture's 50 ns for the sampling settling is still not met where the gate is weakest: (10
kOhm + 38.7 kOhm) x 1.44 pF is 70 ns before the VCM paths.
*First fix, withdrawn:* a 0.8/0.13 um NMOS (31.0 kOhm at 0.50 V, 104 pA off) read settle_err_lsb 0.020 on part 3's
levels at ss_cold, but its leakage left a plate held at 0.05 V 0.476 mV higher after B9..B0 at ff_hot (0.493 mV with
the comparator idle), against 0.314 mV (0.333 mV) at 0.4 um and 0.390 mV (0.408 mV) at 0.6 um. With the 0.95 V
plate's droop of the run before the change (0.184 mV, idle 0.018 mV; the NMOS leaks 2.5 pA/um there) that is
droop_lsb 0.149 and an idle droop of 0.243 LSB, at the architecture's hold-droop budget for the switches' leakage
(0.25 LSB at ff_hot). These runs are scratch copies of the decks of the runs before the change (ss_cold part 3,
ff_hot part 1), with that switch's extraction in place of sar_sw and only the levels named.

## convert: the inputs beside the transitions and the restart inputs moved with the drawn array's gain

*Failed:* with the array, the switches and the comparator extracted, the gain error grew from 3.3 to 4.2 % to 4.3 to
5.2 % (`make sweep` on commit 7124e3d), and the code transitions at +-0.5 V moved inwards by about 4 mV (`make
transitions` on the same commit: 255|256 at -0.478040, -0.479746 and -0.475799 V at tt, ss_cold and ff_hot). The
DC inputs set beside them, -0.4822 and +0.4824 V, then lay about 2 LSB from them, no longer within the 0.3 LSB that
the model's agreement at the transitions asks for; and the restart part's first input, -0.918 V, lay on a
transition of the model at tt (0.00 LSB from it; scratch reading of the sweep's block decks at each corner).
*Cause:* both sets were chosen against the transitions and the model of the schematic array.
*Fix:* the inputs beside the transitions are -0.4786, +0.4787 and -0.0005 V, 0.27 to 0.29 LSB from the
transistors' transitions at tt and at least 0.26 LSB from the model's nearest transition at every corner; the
restart inputs are -0.9281 and +0.5142 V, at least 0.32 LSB from the model's transitions at every corner. Both
follow the gain: a change of the top plate's capacitance moves them again.
