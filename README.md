# sar_adc: 10-bit, 200 kS/s SAR ADC with a time-domain comparator, IHP SG13G2

Hard IP for a multichannel EEG/MEG recording chip: a fully differential successive-approximation ADC with
top-plate sampling through CMOS transmission gates, a Vcm-based binary capacitor DAC of 512 units a side, and a
time-domain comparator (a voltage-controlled delay converter whose branch delays are set by the DAC outputs,
followed by an arbiter latch that holds its decision). A SystemVerilog controller on sg13g2_stdcell runs the
12-clock conversion (reset, sample, ten bit cycles at 2.4 MHz) and has a comparator test mode for the
production tester. Supply 1.08 to 1.32 V, 0 to 70 C; VREF = 1.0 V and VCM = 0.5 V come from outside; the nominal
full scale is 2.0 Vpp differential (1 LSB = 1.953 mV), and the usable range a few percent narrower (see Results);
the IP draws at most 4 uW from its 1.2 V supply, analog, references and controller together (the datasheet's
section Power), and with its clock held low between bursts of conversions only its leakage (section Standby).

```
            +---------------- sar_core (transistors, VDDA) -----------------+
VINP -10k-> | sar_sw P --TOPP--+-- sar_cdac P (HI=UP, LO=DN)                 |
VINN -10k-> | sar_sw N --TOPN--+-- sar_cdac N (HI=DN, LO=UP)                 |
VREF, VCM ->|                  +-- sar_comp: sar_vcdc -> sar_arbiter --> CMP |--+
            +----^-----^-----------^------------^---------------------------+  |
                 RST   SMP         CKC          UP[8:0] DN[8:0]                |
            +----+-----+-----------+------------+----------- sar_ctrl (RTL) --+<-+
CLK, RST_N, TEST --->  12-cycle sequencer, register groups on gated clocks, test mode --> DOUT[9:0], EOC, TOUT
```

## Results

The tables below are written by the datasheet generator (`make datasheet`, model/datasheet.py) from the last CI run
of the sign-off configurations (the converter's, then each drawn block's); doc/datasheet.md holds every figure with
its row's text, the curves, the input range, the top plate's parasitic, the power of each part of the IP, the
robustness sweep, the code transitions, the layouts and the run record. The comparator, the DAC array with its bit
switches and the sampling switches are **extracted** from their layouts (layout/sar_comp.py, layout/sar_cdac.py,
layout/sar_sw.py) in every bench that simulates them; the wiring between the blocks inside sar_core is still
estimated (cw_* in circuits/sar_core.sp), and the controller's RTL acts through d_cosim where the whole core runs;
**model** marks the behavioural model's figures. The Source column names each cell's netlist as the run's records
list it. signoff prints "met on the schematic" for every row of the configuration of kind models, whose kind does
not record its cells; its run records list the extracted ones. Corners: tt 1.2 V 27 C; ss_cold ss 1.08 V 0 C, wcs passives; ff_hot ff 1.32 V
70 C, bcs passives.

<!-- results: written by model/datasheet.py (make datasheet) from the run that the datasheet names -->

doc/datasheet.md gives each figure with its row's text, and the curves.

From the run of `signoff run signoff/sar_adc.toml` dated 2026-12-25 15:14 UTC, SIGNOFF PASS:

| Row | Limit | tt | ss_cold | ff_hot | Verdict | Source |
|---|---|---|---|---|---|---|
| dc_codes | at most 3 LSB | 0.4319 LSB | 0.7696 LSB | 0.6197 LSB | met | extracted sar_sw, sar_cdac, sar_comp |
| typ_codes | at most 3 LSB | 0.4319 LSB |  |  | met | extracted sar_sw, sar_cdac, sar_comp |
| power | at most 4 uW | 0.7934 uW |  |  | met | extracted sar_sw, sar_cdac, sar_comp |
| gain_error | reported (stretch) | 4.569 % | 4.361 % | 5.192 % | reported, gates nothing | extracted sar_sw, sar_cdac, sar_comp |
| offset | reported (stretch) | 0 LSB | 0 LSB | 0 LSB | reported, gates nothing | extracted sar_sw, sar_cdac, sar_comp |
| testmode_offset | at most 1 mV | 0 (sample 1); 0.0488 (sample 2); 0.0488 (sample 3) mV |  |  | met | extracted sar_sw, sar_cdac, sar_comp |
| comp_decision | at least 1 | 1 | 1 | 1 | met | extracted sar_comp |
| comp_delay | at most 150 ns | 14.98 ns | 19.64 ns | 12.55 ns | met | extracted sar_comp |
| comp_offset_sigma | at most 5 mV | 2.406 (sigma of 30 samples) mV |  |  | met | extracted sar_comp |
| comp_noise | at most 0.4 mV | 0.1431 mV | 0.1268 mV | 0.1641 mV | met | extracted sar_comp |
| model_sndr | at least 56 dB | 59.78 dB | 59.85 dB | 60.07 dB | met | model |
| model_agreement | at most 1 LSB | 1 LSB | 0 LSB | 0 LSB | met | model against the transistors (extracted sar_sw, sar_cdac, sar_comp) |
| model_sndr_typ | at least 58 dB (stretch) | 59.78 dB |  |  | reported, gates nothing | model |
| model_dnl | at most 0.5 LSB (stretch) | 0.2845 LSB |  |  | reported, gates nothing | model |
| model_inl | reported (stretch) | 0.4685 LSB |  |  | reported, gates nothing | model |
| logic_failures | at most 0 | 0 |  |  | met | RTL |
| logic_coverage | at least 1024 | 1024 |  |  | met | RTL |
| logic_reset | at most 0 | 0 |  |  | met | RTL |
| flow_violations | at most 0 | 0 |  |  | met | controller through the OpenROAD flow |
| flow_setup_slack | at least 0 ns | 19.18 ns |  |  | met | controller through the OpenROAD flow |
| flow_hold_slack | at least 0 ns | 0.127 ns |  |  | met | controller through the OpenROAD flow |
| sample_settle | at most 0.25 LSB | 0.0008192 LSB | 0.09108 LSB | 0.000256 LSB | met | extracted sar_sw, sar_cdac, sar_comp |
| sample_memory | at most 0.1 LSB | 0.002248 (part=1); 0.000512 (part=2); 0.001229 (part=3) LSB | 0.002417 (part=1); 0.001843 (part=2); 0.002253 (part=3) LSB | 0.002816 (part=1); 0.003277 (part=2); 0.004608 (part=3) LSB | met | extracted sar_sw, sar_cdac, sar_comp |
| sample_droop | at most 0.25 LSB | 0.1157 (part=1); 0.1095 (part=2); 0.03681 (part=3) LSB | 0.1569 (part=1); 0.1283 (part=2); 0.03133 (part=3) LSB | 0.09507 (part=1); 0.02033 (part=2); 0.01178 (part=3) LSB | met | extracted sar_sw, sar_cdac, sar_comp |
| dac_dnl | at most 0.1 LSB | 0.04296 LSB | 0.03906 LSB | 0.04687 LSB | met | extracted sar_cdac |
| dac_settling | at most 0.25 LSB |  | 0.1686 LSB |  | met | extracted sar_sw, sar_cdac, sar_comp |
| comp_hold_skew | at least 1 | 1 | 1 | 1 | met | extracted sar_comp |
| comp_branch_balance | reported (stretch) | 0.0625 fF | 0.0625 fF | 0.0625 fF | reported, gates nothing | extracted sar_comp |
| comp_delay_gain | reported (stretch) | 1131 ps/mV | 1687 ps/mV | 561.5 ps/mV | reported, gates nothing | extracted sar_comp |
| comp_decision_half | at least 1 | 1 | 1 | 1 | met | extracted sar_comp |
| comp_systematic_offset | at most 0.5 mV | 0.07324 mV | 0.02441 mV | 0.07324 mV | met | extracted sar_comp |
| dac_unit_sigma | at least 0.667 and at most 1 % | 0.8047 (mean of 16 samples) % |  |  | met | extracted sar_cdac |
| ctrl_power | at most 3 uW | 1.92 uW |  |  | met | controller through the OpenROAD flow |
| ctrl_gating_setup | at least 0 ns | 206.6 ns |  |  | met | controller through the OpenROAD flow |
| ctrl_gating_hold | at least 0 ns | 208.6 ns |  |  | met | controller through the OpenROAD flow |
| ctrl_clk_input | reported (stretch) | 0.236 uW |  |  | reported, gates nothing | controller through the OpenROAD flow |
| restart_code | at most 3 LSB | 0.2007 LSB | 0.2525 LSB | 0.4396 LSB | met | extracted sar_sw, sar_cdac, sar_comp |
| standby_current | reported (stretch) | 2.93 nA |  | 113.9 nA | reported, gates nothing | extracted sar_sw, sar_cdac, sar_comp |
| standby_power | reported (stretch) | 0.003455 uW |  | 0.1479 uW | reported, gates nothing | extracted sar_sw, sar_cdac, sar_comp |
| ctrl_standby_liberty | reported (stretch) | 37.76 nW |  |  | reported, gates nothing | controller through the OpenROAD flow |
| ctrl_standby_tt | reported (stretch) | 37.4 nW |  |  | reported, gates nothing | controller through the OpenROAD flow |
| ctrl_standby_ff_hot | reported (stretch) | 1263 nW |  |  | reported, gates nothing | controller through the OpenROAD flow |

From the run of `signoff run signoff/sar_comp.toml` dated 2026-12-25 15:07 UTC, SIGNOFF PASS, on the drawn sar_comp:

| Row | Limit | tt | ss_cold | ff_hot | Verdict | Source |
|---|---|---|---|---|---|---|
| comp_decision | at least 1 | 1 | 1 | 1 | met | extracted sar_comp |

From the run of `signoff run signoff/sar_cdac.toml` dated 2026-12-25 15:03 UTC, SIGNOFF PASS, on the drawn sar_cdac:

| Row | Limit | tt | ss_cold | ff_hot | Verdict | Source |
|---|---|---|---|---|---|---|
| cdac_dnl | at most 0.1 LSB | 0.04296 LSB | 0.03906 LSB | 0.04687 LSB | met | extracted sar_cdac |
| cdac_inl | reported (stretch) | 0.07835 LSB | 0.07079 LSB | 0.08251 LSB | reported, gates nothing | extracted sar_cdac |
| cdac_top_parasitic | reported (stretch) | 2.853 % | 2.634 % | 3.111 % | reported, gates nothing | extracted sar_cdac |

From the run of `signoff run signoff/sar_sw.toml` dated 2026-12-25 15:07 UTC, SIGNOFF PASS, on the drawn sar_sw:

| Row | Limit | tt | ss_cold | ff_hot | Verdict | Source |
|---|---|---|---|---|---|---|
| sw_settling | at most 0.25 LSB | 0.0005816 LSB | 0.02627 LSB | 5.12e-05 LSB | met | extracted sar_sw |

<!-- end of results -->

The nominal full scale is 2.0 Vpp differential (1 LSB = 1.953 mV). The top plates' parasitic capacitance gives the
converter a gain of a few percent above one, so the usable input range is somewhat narrower and one code is
somewhat less than 1.953 mV of input; the datasheet (section Input range) gives both from the measured gain at
each corner.

The row dac_unit_sigma holds the kit's capacitor mismatch model to its figure, 1 % / sqrt(W L in um^2), or 0.833 %
for the 1.2 um x 1.2 um unit. The figure is the draw of cap_cmim in the kit's ngspice capacitor library (section
"Typical with mismatch modeling"); the kit's process specification (Rev. 1.2, section 2.12, MIM Capacitor) names the
matching coefficient KCMIM but gives no value. Each sample's estimate comes from its nine bit capacitors by weighted
least squares with 8 degrees of freedom, so the mean of the estimates lies about 3 % below sigma (0.807 % expected).

The crossings of the specification's ranges that no locked corner holds (`make crossings`) are recorded in
doc/crossings.md.

## Model

model/sar.py is the behavioural model, a Vcm-based SAR conversion whose parameters come from block decks run at the
sign-off corner (doc/model.md gives its equations): the DAC's bit capacitors from the bit-step deck, the sampling
transfer as a cubic fitted to the sample-and-hold deck's thirteen inputs (benches/hold.sp, with the top plates'
attenuation of the DAC from the residues on the balancing codes), the comparator's offset and its .noise estimate,
the comparator's memory of each bit step from a deck that clocks sar_core as a conversion does
(benches/comp_memory.sp), kT/C of the array, and each unit capacitor's mismatch drawn with 16 fixed seeds at the kit's 1 % / sqrt(W L). The
bench `model` prints sndr_db (the worst draw, an estimate), dnl_lsb and inl_lsb (the worst of the draws) and each
noise term beside sndr_db; `make model FIN=1.1k` runs it at typical and names the record (8192 samples at
200 kS/s, input bin 45, 1098.63 Hz). `make transitions` finds the code transitions at 0 V and +-0.5 V on the
transistors at every corner, to 0.05 LSB by whole-converter conversions, against the model's (model/transitions.py);
the datasheet gives its last result.

## Whole converter

The bench `convert` (model/convert.py) runs the whole converter on transistors, sar_core with the controller's RTL
through d_cosim, at each corner: benches/convert.sp holds twelve DC inputs and eight samples of a -1 dBFS sine at
fs/8, and the bench runs it as five parts of four conversions at once, each from power-up with its share of the
inputs, while the model's block decks of the same corner run beside them. A sixth part beside them, the restart
part, converts one input, holds CLK low for 100 us in R and then converts another: it prints the first code after
the restart against the endpoint-fit line (restart_err_lsb, project row restart_code) and the analog core's
standby currents over the last 60 us of the stop (standby_*; rows standby_current and standby_power at tt and
ff_hot). It prints the locked figures (dc_err_lsb
against the endpoint-fit line, code_err_lsb with the sine samples behind one fitted aperture delay, gain_err_pct,
offset_lsb, power_uw and its parts) and code_diff_lsb, the largest difference between the model's code and the
transistors' for the DC inputs that the transistors sampled. The DC set ends near the usable range (+-0.9404 V) and
holds inputs near the code transitions at 0 V and +-0.5 V, where the comparator's memory of the previous bit step
shows. The deck still runs alone, all its conversions in one transient: `signoff sim signoff/sar_adc.toml
convert_whole --corner tt`.

`make sweep` sends 64 DC inputs drawn from a fixed seed over +-0.95 V through the same run, in eight parts of eight
at every corner, and prints how many conversions ran through, the worst distance from the endpoint-fit line and the
worst difference between model and transistors; the datasheet gives its last result.

## Comparator layout

layout/sar_comp.py draws sar_comp with klayout.db on the kit's PCells (`make gds`) and writes
build/gds/sar_comp.gds and the picture doc/sar_comp_layout.png, which the same script generates; `make core` then
runs its sign-off, `signoff run signoff/sar_comp.toml` (DRC, LVS, extraction and comp_decision on the extracted
comparator at every corner, with two planted faults) beside the other drawn blocks' sign-offs, and re-runs the
IP's block benches (comp_decide, comp_offset and comp_noise among them) on the extracted blocks. The results above and the datasheet's section "The comparator's own sign-off" give
its last run.

![sar_comp layout, drawn by layout/sar_comp.py](doc/sar_comp_layout.png)

The block is 14.04 um x 27.65 um (388 um^2). From the bottom: the tails, the input pair as a cross-quad (A over
B, B over A) with dummies, the cross-coupled pair, the output inverters and precharge devices, then the arbiter
in two rows (mutex and filters, grant gates and hold latch) with the buffer and the clock input inverter at the
right, and on top a third row with the done gate (strips of four and three columns under the Metal3 risers of
SB, QLB, QL and RB) and the clock NOR that ends each evaluation once the hold latch has the decision. The branch
capacitors (MIM, 5 um x 5 um) lie over the pair on Metal5 and TopMetal1, their plates on VSS.
Everything on the branch nodes XP and XN, the outputs AP and AN and the arbiter's halves is a mirror image about
the vertical axis; the branch nodes' crossings that a cross-quad needs run between grounded Metal2 shields, and the
clock reaches the tails and precharge gates through mirror-image wiring. The extraction gives 8.27 fF of wiring on
XP and 8.21 fF on XN (`signoff extract signoff/sar_comp.toml sar_comp`). The done gate's inputs load the hold latch
and the set and reset lines unequally (QL 3.4 fF, QLB 4.8 fF, SB 2.7 fF, RB 3.6 fF of wiring); these only carry a
decision that the mutex has already taken, and row comp_systematic_offset holds the effect on the offset.

Two kit rules that are easy to miss in a hand-placed block are drawn to: substrate ties on the VSS rails keep
every N+ area within 20 um of a tie (LU.b), and the spacing beside wide Metal1 to Metal5 follows the wide-metal
rules. signoff's DRC runs the kit's full deck, whose latch-up and metal tables hold both rules, so they are
judged there; the project has no measurement of its own for them, since it writes no check that signoff makes.

## DAC layout

layout/sar_cdac.py draws one side of the capacitor DAC, sar_cdac, on the kit's PCells (`make gds`) and writes
build/gds/sar_cdac.gds and the picture doc/sar_cdac_layout.png, which the same script generates; the core uses the
cell twice, the N side with HI and LO swapped. `signoff run signoff/sar_cdac.toml` runs its DRC, LVS and
extraction and the bit-step bench on the extracted array at every corner: row cdac_dnl judges the DNL of the
converter that the extracted bit weights make (at most 0.1 LSB; bit ratios within 0.1 % cannot hold on a drawn
array, where a few aF of wiring on bit 0 is 0.1 %), and the INL and the top plate's parasitic beside the units are
reported. The planted fault fault_cdac_layout_bit8_unit joins one bit-8 unit to bit 7's line, in the layout and the
schematic alike, so that only that row can see it.

![sar_cdac layout, drawn by layout/sar_cdac.py](doc/sar_cdac_layout.png)

The 512 units (1.2 um cap_cmim) stand in 32 columns of 16 on a 3.28 um pitch, TopMetal1's minimum width and space
across the top-plate strips, inside a ring of dummy units on the same pitch whose plates are on VSS, so every unit
sees the same neighbours. Every column holds one bit, except the two at the centre: from the centre line outwards
each half holds, column by column, bits 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8, the other half its mirror image, so bits 8 to
5 are each centred on the array in both directions; of the two central columns one is bit 4 and the other holds
bits 3 to 0 and the VCM dummy, symmetric in height, with bit 0 and the dummy at the centre. The top plate is on
TopMetal1 only: a strip along each column, a bar over the top row, and one trunk to the TOP port at the right edge
through the place of one left-out ring unit. Each unit's Metal5 plate reaches its bit's bus by a via stack in the
plate's margin; the buses run on Metal2 under the plates, down to a channel of one Metal3 line a bit (and VCM) below
the ring, and the bit switches and their drivers stand in a row below it, bit 8 nearest the centre line. The
design notes give the trims that the extraction asked for (the buses on Metal2, the outer columns' strips widened
against the ring's fringe). The datasheet's section for sar_cdac gives the area, the wiring and the row's figures.

## Switch layout

layout/sar_sw.py draws sar_sw, the sampling and reset switch network of one side, on the kit's PCells (`make
gds`) and writes build/gds/sar_sw.gds and the picture doc/sar_sw_layout.png, which the same script generates.
The core uses this one cell for both sides, so the two sides match by construction. `signoff run
signoff/sar_sw.toml` runs its DRC, LVS and extraction and the row sw_settling on the extracted switch at every
corner (benches/sw_settle.sp: a P and an N switch, each into a 1.2 pF MIM, inputs behind 10 kOhm, R, S and the hold
as in a conversion, over inputs that include the weak-gate region), and the converter's configuration simulates
the extracted switch on both sides. The datasheet's section for sar_sw gives its last figures.

![sar_sw layout, drawn by layout/sar_sw.py](doc/sar_sw_layout.png)

The block is 16.53 um x 9.83 um (162 um^2). From the bottom: the VSS rail with substrate ties, the NMOS row, a
channel with the gate contacts and four Metal2 tracks (ID, SD2, HB2, IB), the PMOS row and the VDD rail with well
ties. The gate drive (the NOR, the inner NMOS's inverter and the delay chain to SD2 and HB2) lies on the left, the
switches on the right: in the NMOS row the clamp and the outer NMOS share a diffusion (VCM, MID, VIN, MID), in the
PMOS row the outer PMOS's four fingers and the inner PMOS's two share theirs (MID, VIN, MID, VIN, MID, TOP, MID).
TOP is the inner PMOS's shared drain and the inner NMOS's drain straight below it, joined by one Metal1 riser and
labelled at the right edge; MID joins its diffusions on Metal2 in each row and by one Metal3 riser. The extraction
gives 0.98 fF of wiring on TOP (0.40 fF of it to MID, which the clamp holds at VCM through the hold) and 0.96 um^2
of junction (`signoff extract signoff/sar_sw.toml sar_sw`); MID carries 3.45 fF. After SMP falls, the outer NMOS
opens 0.94 to 1.02 ns after the inner NMOS at the three corners on the extracted switch (a transient of sar_sw
alone with 1.4 pF on TOP, 50 % crossings of ID and SD2; doc/design-notes.md). Substrate ties lie every 2.5 um along the
VSS rail and well ties every 3 um along the VDD rail, so every N+ area is within a few um of a tie (LU.b, judged by
signoff's DRC).

| Port | Label | Where |
|---|---|---|
| VIN | Metal3 | top edge, over the outer gate |
| TOP | Metal1 | right edge, between the rows |
| VCM | Metal3 | bottom edge, under the clamp |
| SMP, RST | Metal2 | left edge, between the rows |
| VDD, VSS | Metal1 | the rails, top and bottom |

## Controller

rtl/sar_ctrl.sv clocks only what changes. Each register group sits behind its own kit clock gate (sg13g2_lgcp_1 on
CLK, whose enable is computed in the period) and one inverter, so that its rising-edge flops take CLK's falling
edge: the frame (rst, smp, ckc_en, eoc and the mode) at three edges of twelve, the reset and test synchronisers at
two, the DAC-control flops in three groups of three bits at four, the result once a conversion, and the test-mode
frame counter only in test mode. The decisions d9..d1 are dn[8:0] and the period of a normal conversion is read
from the flops themselves, so the controller has no SAR register and no phase counter; every output comes straight
from a flop (rst from the Q_N of a kit flop) and changes only on CLK's falling edge. The RTL's comments give the
reason for each group.

flow/run_flow.sh (`make flow`, and the bench flow) takes the RTL through the kit's stock OpenROAD flow for
ihp-sg13g2 under $FLOW_HOME, from synthesis (read_slang) to the routed layout and KLayout's minimal DRC deck, in
build/flow/. flow/config.mk sets the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a hold margin
of 0.1 ns, a core at 65 % utilisation so that the clock nets stay short, buffered inputs and unbuffered outputs,
no clock tree (CLK drives the eight clock gates, each inverter at most eight flops; CTS is pointed at ckc, which has
no sink, and flow/pre_cts.tcl keeps the branch inverters from being cloned next to every flop), the routing tracks
of flow/tracks.tcl, the layer adjustment of flow/fastroute.tcl and fillers without decap cells. flow/sar_ctrl.sdc
sets CLK at 2.4 MHz and a 5% derate, early and late; CMP is valid 150 ns after CKC rises and is captured at CLK's
falling edge, TEST and RST_N arrive within a quarter period of CLK's rising edge, and every output but CKC settles
within 20 ns of CLK's falling edge. flow/corner_slack.tcl writes the worst setup and hold slack of each corner on
the extracted routing and the same for the clock-gating checks alone (the enable of every clock gate, each
counted), and model/flow_report.py reads the reports after routing.

The bench then simulates the routed netlist (6_final.v on the kit's sg13g2_stdcell Verilog models, in Icarus)
through 200 conversions of inputs drawn from a fixed seed around a behavioural comparator and DAC
(benches/ctrl_activity.sv), writes a VCD of every net, and reads that activity into OpenSTA's power analysis of the
routed database with its SPEF at the kit's typical Liberty corner (1.2 V, 25 C), flow/activity_power.tcl. It prints
ctrl_power_uw (project row ctrl_power, at most 3.0 uW, the controller's budget in the architecture) with its clock,
sequential, combinational and leakage parts, the share of pins whose activity came from the VCD
(ctrl_power_annotated_pct; under 90 % the bench fails), and the clock input's capacitance and the power that it
draws from the clock's driver (ctrl_clk_input_uw), which no cell of the IP pays. OpenSTA adds an input pin's
internal-power group that has no condition to its conditional groups in every state, which counts the flops' clock
energy twice; the bench reads a copy of the Liberty in which each such group applies only in the states that the
conditional groups leave (model/liberty.py), and prints the reading of the Liberty as it stands beside it. `make
ctrl_energy` (outside CI, about half an hour) settles that reading once: the routed netlist on the kit's cells
extracted from their layouts, with the SPEF's wiring, over three conversions in ngspice at tt, against OpenSTA's
reading of the same stimulus (doc/design-notes.md, Controller power). The datasheet gives the figures, the split
before and after the clock gating, the IP's total at tt and the routing's slack at slow and fast; the flow's own
power figures with its default activity stay printed as reported figures.

![sar_ctrl routed, the flow's own picture](doc/sar_ctrl_layout.png)

## Standby

Between bursts of conversions the IP's user may hold CLK low from the falling edge that starts R (the edge at
which EOC rises and DOUT takes the last code); R then lasts until CLK runs again, S samples as in any conversion,
and the first code is valid. With the plates held at VCM in R nothing waits on a held charge; CLK should not stop
in S or in B9..B0, where the sample leaks off the top plates. The convert bench's restart part measures the analog
core's leakage and the first code after a 100 us stop at every corner, and the flow bench the controller's leakage
in the same state; the datasheet's section Standby gives the currents at tt and ff_hot, the restart's code error
and an estimate of how long a held sample may wait.

## Wall times

CI prints, at its end, its wall time and its processor time (user and system time of every process that the check
started and waited for) and writes both to build/ci_record; the datasheet's run record gives them for the run it
was written from, with each bench's runs and wall times. CI aims at 30 minutes on 8 cores and 150 processor-minutes,
so that a machine with two cores ends inside the 120 minutes that CI may run; signoff/pending lists what is missed.
One ngspice thread serves each run. The whole-converter runs dominate: convert runs its six parts and its block
decks at once at each corner, and `make sweep`, `make transitions` and `make crossings` run outside CI.

## On a fresh machine

    bash .ci/run          # installs what the checks use, builds the controller and the layout, runs the check below
    make check            # python3 -m pytest -q tests, then signoff run on each configuration in signoff/
                          # (sar_adc's in front; sar_comp's, sar_cdac's and sar_sw's beside it at nice 10,
                          # their output printed after)

`signoff` (the project's sign-off tool) is required, as are ngspice with its XSPICE code models, Icarus Verilog
KLayout's Python module (klayout.db, with the kit's PCells), Magic and Netgen for signoff's extraction and LVS,
Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts under $FLOW_HOME for the controller's flow, Pillow for its
picture, and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints; the IP is not signed off while that list holds a row of a configuration
(NAME:CHECK). A row with no colon there, such as ci_wall_time, is an open item of the project outside the sign-off.

Other targets: `make typ` (the whole converter at typical, codes against ideal), `make corners` (convert and the
comparator's 30-sample mismatch run at every corner), `make gds`, `make core` (every drawn block's sign-off, then
the IP's block benches on them), `make sample_fine` (the sampling bench at ss_cold at a tight tolerance), `make
crossings`,
`make testmode VIN=-20m:20m:1m` (test-mode sweep of two fixed-seed mismatch samples, the offset at TOUT's transition for each),
`make test` (the Python tests), `make logic_bench` (the controller's self-checking bench), `make logic_reset` (the
controller's reset test in Icarus), `make flow` (the controller through the OpenROAD flow, and its layout's picture),
`make datasheet` (doc/datasheet.md and its plots from the last `signoff run` of every configuration in build/signoff/;
it fails where a section's input is absent, unless `ALLOW_MISSING=1`, which writes the datasheet and says so in it).

## Layout of the project

| Folder | What |
|---|---|
| circuits/ | hand-written SPICE, one block a file: sar_sw, sar_cdac, sar_vcdc, sar_arbiter, sar_comp, sar_core |
| layout/ | the layout scripts of the comparator, one side's DAC array with its bit switches, and the switch network (klayout.db) |
| rtl/ | sar_ctrl (SystemVerilog), its d_cosim wrapper, the build rules |
| flow/ | the controller's OpenROAD flow: the script, its configuration, constraints, tracks and slack report |
| benches/ | ngspice decks, the logic bench and the reset test |
| model/ | Python: conversion analysis, offset extractor, test-mode bench, netlist reader, branch-capacitance bench, delay-gain fit, datasheet generator, the model and its block-deck reader, the whole-converter bench, flow report reader |
| signoff/ | sign-off configuration, the equal copy of the locked limits, the list of open items |
| doc/ | review table, design notes, the model's description, the datasheet and its plots (generated by model/datasheet.py) |
| crossings/ | the configuration of the crossings, run outside CI |
| tests/ | pytest tests; tests/cases/ holds test inputs written here, tests/faults/ the planted faults |
