# sar_adc: 10-bit, 200 kS/s SAR ADC with a time-domain comparator, IHP SG13G2

Hard IP for a multichannel EEG/MEG recording chip: a fully differential successive-approximation ADC with
top-plate sampling through CMOS transmission gates, a Vcm-based binary capacitor DAC of 512 units a side, and a
time-domain comparator (a voltage-controlled delay converter whose branch delays are set by the DAC outputs,
followed by an arbiter latch that holds its decision). A SystemVerilog controller on sg13g2_stdcell runs the
12-clock conversion (reset, sample, ten bit cycles at 2.4 MHz) and has a comparator test mode for the
production tester. Supply 1.08 to 1.32 V, 0 to 70 C; VREF = 1.0 V and VCM = 0.5 V come from outside; full scale
is 2.0 Vpp differential (1 LSB = 1.953 mV); the analog and reference power budget is 4 uW.

```
            +---------------- sar_core (transistors, VDDA) -----------------+
VINP -10k-> | sar_sw P --TOPP--+-- sar_cdac P (HI=UP, LO=DN)                 |
VINN -10k-> | sar_sw N --TOPN--+-- sar_cdac N (HI=DN, LO=UP)                 |
VREF, VCM ->|                  +-- sar_comp: sar_vcdc -> sar_arbiter --> CMP |--+
            +----^-----^-----------^------------^---------------------------+  |
                 RST   SMP         CKC          UP[8:0] DN[8:0]                |
            +----+-----+-----------+------------+----------- sar_ctrl (RTL) --+<-+
CLK, RST_N, TEST --->  12-cycle sequencer, SAR register, test mode --> DOUT[9:0], EOC, TOUT
```

## Results

Each figure names the run that made it (`signoff sim signoff/sar_adc.toml BENCH` runs a bench at the three corners);
the convert rows come from the convert runs of `bash .ci/run` on a clean clone of the last commit. The comparator is
**extracted** from its layout (layout/sar_comp.py) in every bench of both configurations; the switches, the DAC and
the rest of the core are **schematic** (hand-written SPICE with estimated wire loads), with the controller's RTL
acting through d_cosim where the whole core runs. signoff prints "met on the schematic" for every row of this
configuration of kind models; its run records list sar_comp among the extracted cells and not among the
schematic ones. Corners: tt 1.2 V 27 C; ss_cold ss 1.08 V 0 C, wcs passives; ff_hot ff 1.32 V 70 C, bcs passives.
The model rows are not built yet (see signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| DC codes: worst distance from the endpoint-fit line | +-3 LSB | 0.68 | 0.48 | 0.69 | schematic core, extracted comparator; tt: `signoff sim signoff/sar_adc.toml convert --corner tt` with the self-timed comparator; ss_cold, ff_hot: `bash .ci/run` on a clean clone before it (its convert runs) |
| Codes, typical: 12 DC and 8 sine samples (aperture fitted) | 3 LSB | 0.68 | | | the same |
| Power, VDDA + VREF + VCM at 200 kS/s | 4 uW | 0.74 uW | 0.72 uW | 1.59 uW | the same |
| Gain error of the endpoint fit (reported) | | +3.70 % | +3.26 % | +3.91 % | the same |
| Offset of the endpoint fit (reported) | | -0.018 LSB | -0.016 LSB | -0.020 LSB | the same |
| Comparator decision at +-1 mV, held to the next evaluation | correct | correct | correct | correct | extracted; `signoff run signoff/sar_comp.toml` and CI |
| Comparator output valid after the clock edge | 150 ns | 14.98 ns | 19.65 ns | 12.55 ns | extracted; `signoff sim signoff/sar_adc.toml comp_decide --corner CORNER` |
| Comparator offset sigma, 30 fixed-seed samples | 5 mV | 2.41 mV | 3.84 mV | 4.46 mV | extracted; `signoff sim ... comp_offset --samples 30 --corner CORNER`; tt with the self-timed comparator (3.92 mV before it, with other devices drawing the same seeds), ss_cold and ff_hot before it |
| Test-mode offset against the direct bench, 3 samples | 1 mV | 0.152 mV, worst of 3 (least 0.030) | | | extracted comparator, schematic core with the earlier sar_sw; `signoff sim ... testmode --corner tt --samples 3` |
| Comparator input-referred noise (.noise estimate) | 0.4 mV rms | 0.143 mV | 0.127 mV | 0.164 mV | extracted; `signoff sim ... comp_noise --corner CORNER` |
| Controller bench: failures, distinct codes checked | 0, >= 1024 | 0, 1024 | | | RTL, no corners; `make logic_bench` |
| DAC bit-step ratios, worst C_i/C_0 against 2^i (project row) | 0.1 % | at most 0.00024 %, at ff_hot | | | schematic; `signoff sim ... dac_bitstep` |
| DAC settling 180 ns after the MSB step, one side's LSB (project row) | 0.25 LSB | | 0.0044 LSB | | schematic, the comparator's gate a bench stand-in; `signoff sim ... dac_settle --corner ss_cold` |
| Decision held with precharge skew of either sign (project row) | correct | correct | correct | correct | extracted; `signoff sim ... comp_decide --corner CORNER`, the skew applied at the self-timed precharge |
| Decision at -0.5, +0.5, -0.5 mV, held (project row) | correct | correct | correct | correct | extracted; `signoff sim ... comp_decide --corner CORNER` |
| Comparator systematic offset, no mismatch (project row) | 0.5 mV | 0.073 mV | 0.024 mV | 0.073 mV | extracted; `signoff sim ... comp_offset --samples 0 --corner CORNER` (0.024 mV is half the search's last step) |
| C(XP) - C(XN), VCDC branch nodes (stretch row, reported) | | 0.06 fF | 0.06 fF | 0.06 fF | extracted; `signoff sim ... comp_balance` (46.6 fF a node at tt, MIM included) |
| Sampling: differential error left at the end of S (project row) | 0.25 LSB | 0.0009 | 0.109 | 0.0005 | schematic switches and DAC, extracted comparator load, trtol 1, reltol 5e-5; `signoff sim ... sample --corner CORNER` |
| Sampling: memory of a previous sample at either extreme (project row) | 0.1 LSB | 0.0012 | 0.0054 | 0.0048 | the same |
| Hold droop over B9..B0, comparator clocked (project row) | 0.25 LSB | 0.122 | 0.161 | 0.084 | the same (0.30 and 2.30 at tt and ff_hot before the self-timed precharge) |
| SNDR, model agreement, DNL/INL (model) | 56 dB, 1 LSB | not built yet | | | |

The droop row is met at every corner since the comparator returns to precharge once it has decided (doc/design-notes.md).
dac_settle's crossing row at ff, 70 C is still missed through the bench's stand-in gate, which is held at full
drive; it stands in signoff/pending with its figures (doc/crossings.md). The crossings
of the specification's ranges that no locked corner holds (`make crossings`) are recorded in doc/crossings.md.

## Comparator layout

layout/sar_comp.py draws sar_comp with klayout.db on the kit's PCells (`make gds`) and writes
build/gds/sar_comp.gds and the picture doc/sar_comp_layout.png, which the same script generates; `make core` then
runs its sign-off, `signoff run signoff/sar_comp.toml` (DRC, LVS, extraction and comp_decision on the extracted
comparator at every corner, with two planted faults), and re-runs comp_decide, comp_offset and comp_noise of the IP
on the extracted comparator. Its last run: SIGNOFF PASS, DRC zero, LVS match, comp_decision 1 at every corner,
t_valid 14.98 / 19.66 / 12.56 ns at tt / ss_cold / ff_hot, both faults caught, in 1 min 15 s.

![sar_comp layout, drawn by layout/sar_comp.py](doc/sar_comp_layout.png)

The block is 14.04 um x 27.65 um (388 um^2). From the bottom: the tails, the input pair as a cross-quad (A over
B, B over A) with dummies, the cross-coupled pair, the output inverters and precharge devices, then the arbiter
in two rows (mutex and filters, grant gates and hold latch) with the buffer and the clock input inverter at the
right, and on top a third row with the done gate (strips of four and three columns under the Metal3 risers of
SB, QLB, QL and RB) and the clock NOR that ends each evaluation once the hold latch has the decision. The branch capacitors (MIM, 5 um x 5 um) lie over the pair on Metal5 and TopMetal1, their plates on VSS.
Everything on the branch nodes XP and XN, the outputs AP and AN and the arbiter's halves is a mirror image about
the vertical axis; the branch nodes' crossings that a cross-quad needs run between grounded Metal2 shields, and the
clock reaches the tails and precharge gates through mirror-image wiring. The extraction gives 8.27 fF of wiring on
XP and 8.21 fF on XN. The done gate's inputs load the hold latch and the set and reset lines unequally (QL 3.4 fF,
QLB 4.8 fF, SB 2.7 fF, RB 3.6 fF of wiring); these only carry a decision that the mutex has already taken, and the
systematic offset is unchanged at 0.073 mV at tt.

Two kit rules that are easy to miss in a hand-placed block are drawn to: substrate ties on the VSS rails keep
every N+ area within 20 um of a tie (LU.b), and the spacing beside wide Metal1 to Metal5 follows the wide-metal
rules. signoff's DRC runs the kit's full deck, whose latch-up and metal tables hold both rules, so they are
judged there; the project has no measurement of its own for them, since it writes no check that signoff makes.

## Wall times

On this machine, one ngspice thread a run: convert about 26 minutes a corner (26 min 31 s at tt with the
self-timed comparator), testmode about 9 minutes a sample, sample 19 to 21 minutes a corner at trtol 1 and reltol
5e-5 (21 min 44 s at tt, 18 min 45 s at ss_cold, 20 min 57 s at ff_hot, two runs sharing the machine), the other
block benches seconds to two minutes, `signoff run signoff/sar_comp.toml` about 1 min 15 s. The whole CI (`bash .ci/run` on a clean clone with an empty HOME, 8 cores)
took 27 min 56 s on its last run, of the mended sample bench and layout build, and ended SIGNOFF OPEN for
sar_adc (every failed row on signoff/pending) and SIGNOFF PASS for sar_comp; the two runs before it (27 min 18 s,
27 min 22 s) ended SIGNOFF FAIL through the faults mended since (doc/design-notes.md). The whole CI has not been run since the
comparator's self-timed precharge and sample's tighter tolerance; sample's longer runs will lengthen it.

## On a fresh machine

    bash .ci/run          # installs what the checks use, builds the controller and the layout, runs the check below
    make check            # python3 -m pytest -q tests, then signoff run on each configuration in signoff/

`signoff` (the project's sign-off tool) is required, as are ngspice with its XSPICE code models, Icarus Verilog
KLayout's Python module (klayout.db, with the kit's PCells), Magic and Netgen for signoff's extraction and LVS,
and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which
CI prints; the IP is not signed off while that list holds a row.

Other targets: `make typ` (the whole converter at typical, codes against ideal), `make corners` (convert and the
comparator's 30-sample mismatch run at every corner), `make gds`, `make core`, `make crossings`,
`make testmode VIN=-20m:20m:1m` (test-mode sweep of two fixed-seed mismatch samples, the offset at TOUT's transition for each),
`make test` (the Python tests), `make logic_bench` (the controller's self-checking bench).

## Layout of the project

| Folder | What |
|---|---|
| circuits/ | hand-written SPICE, one block a file: sar_sw, sar_cdac, sar_vcdc, sar_arbiter, sar_comp, sar_core |
| layout/ | the comparator's layout script (klayout.db) |
| rtl/ | sar_ctrl (SystemVerilog), its d_cosim wrapper, the build rules |
| benches/ | ngspice decks and the logic bench |
| model/ | Python: conversion analysis, offset extractor, test-mode bench, netlist reader, branch-capacitance bench |
| signoff/ | sign-off configuration, the equal copy of the locked limits, the list of open items |
| doc/ | review table, design notes, the model's description |
| crossings/ | the configuration of the crossings, run outside CI |
| tests/ | pytest tests; tests/cases/ holds test inputs written here, tests/faults/ the planted faults |
