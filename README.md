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

Every figure below is from the **schematic** (hand-written SPICE with estimated wire loads; no block is drawn
yet) with the controller's RTL acting through d_cosim where the whole core runs. Each names the run that made it;
`signoff sim signoff/sar_adc.toml BENCH` runs a bench at the three corners (tt 1.2 V 27 C; ss_cold ss 1.08 V 0 C,
wcs passives; ff_hot ff 1.32 V 70 C, bcs passives). The model rows are not built yet (see signoff/pending).

| Row (specification) | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| DC codes: worst distance from the endpoint-fit line | +-3 LSB | 0.43 | 0.80 (earlier sar_sw) | 0.68 (earlier sar_sw) | `signoff sim ... convert` |
| Codes, typical: 12 DC and 8 sine samples (aperture 20.0 ns fitted) | 3 LSB | 0.43 | | | `signoff sim ... convert` |
| Power, VDDA + VREF + VCM at 200 kS/s | 4 uW | 0.67 (0.53 + 0.10 + 0.04) | 0.51 (earlier sar_sw) | 1.17 (earlier sar_sw) | `signoff sim ... convert` |
| Gain error of the endpoint fit (reported) | | +3.48 % | +3.04 % (earlier sar_sw) | +3.70 % (earlier sar_sw) | `signoff sim ... convert` |
| Offset of the endpoint fit (reported) | | -0.017 LSB | -0.015 LSB (earlier sar_sw) | -0.018 LSB (earlier sar_sw) | `signoff sim ... convert` |
| Comparator decision at +-1 mV, held to the next evaluation | correct | correct | correct | correct | `signoff sim ... comp_decide` |
| Comparator output valid after the clock edge | 150 ns | 7.6 ns | 10.0 ns | 6.4 ns | `signoff sim ... comp_decide` |
| Comparator offset sigma, 30 fixed-seed samples | 5 mV | 3.36 mV | | | `signoff sim ... comp_offset --corner tt` |
| Test-mode offset against the direct bench | 1 mV | 0.24 mV, worst of the row's 3 samples; 0.039 and 0.064 mV with `--samples 2` | | | `signoff run signoff/sar_adc.toml` (CI); `signoff sim ... testmode --corner tt --samples 2` |
| Comparator input-referred noise (.noise estimate) | 0.4 mV rms | 0.20 mV | 0.18 mV | 0.24 mV | `signoff sim ... comp_noise` |
| Controller bench: failures, distinct codes checked | 0, >= 1024 | 0, 1024 | | | `make logic_bench` (RTL, no corners) |
| DAC bit-step ratios, worst C_i/C_0 against 2^i (project row) | 0.1 % | 0.0001 % | 0.0003 % | 0.0005 % | `signoff sim ... dac_bitstep` |
| DAC settling 180 ns after the MSB step, in one side's LSB (project row) | 0.25 LSB | | 0.0043 LSB | | `signoff sim ... dac_settle` |
| Decision held with precharge skew of either sign (project row) | correct | correct | correct | correct | `signoff sim ... comp_decide` |
| Decision at -0.5, +0.5, -0.5 mV, held to the next evaluation (project row) | correct | correct | correct | correct | `signoff sim ... comp_decide` |
| Comparator systematic offset, no mismatch (project row; 0.024 mV is half the search's last step) | 0.5 mV | 0.024 mV | 0.024 mV | 0.024 mV | `signoff sim ... comp_offset --samples 0` |
| Comparator branch capacitance C(XP) - C(XN) (stretch row, reported) | | 0 fF | 0 fF | 0 fF | `signoff sim ... comp_balance` |
| Sampling: differential error left at the end of S (project row) | 0.25 LSB | 0.034 | 0.076 | 0.014 | `signoff sim ... sample` |
| Sampling: memory of a previous sample at either extreme (project row) | 0.1 LSB | 0.002 | 0.015 | 0.019 | `signoff sim ... sample` |
| Hold droop over B9..B0, comparator clocked (project row) | 0.25 LSB | 0.29, missed | 0.17 | 2.4, missed | `signoff sim ... sample` |
| Hold droop over B9..B0, comparator idle (reported) | | 0.17 | 0.13 | 0.21 | `signoff sim ... sample` |
| SNDR, model agreement, DNL/INL (model) | 56 dB, 1 LSB | not built yet | | | |

The comparator's decision and delay rows ask for the extracted comparator; the figures above are from its
schematic. The drawn comparator is described below.

## Comparator layout

layout/sar_comp.py draws sar_comp with klayout.db on the kit's PCells (`make gds`) and writes
build/gds/sar_comp.gds and the picture doc/sar_comp_layout.png; `make core` then runs its sign-off,
`signoff run signoff/sar_comp.toml` (DRC, LVS, extraction and comp_decision on the extracted comparator at every
corner), and re-runs comp_decide, comp_offset and comp_noise of the IP on the extracted comparator, which
signoff/sar_adc.toml simulates in place of the schematic.

![sar_comp layout, drawn by layout/sar_comp.py](doc/sar_comp_layout.png)

The block is 14.04 um x 23.73 um (333 um^2). From the bottom: the tails, the input pair as a cross-quad (A over
B, B over A) with dummies, the cross-coupled pair, the output inverters and precharge devices, then the arbiter
in two rows (mutex and filters, grant gates and hold latch) with the buffer and the clock inverters at the
right. The branch capacitors (MIM, 5 um x 5 um) lie over the pair on Metal5 and TopMetal1, their plates on VSS.
Everything on the branch nodes XP and XN, the outputs AP and AN and the arbiter's halves is a mirror image about
the vertical axis; the branch nodes' crossings that a cross-quad needs run between grounded Metal2 shields, and the clock
reaches the tails and precharge gates through mirror-image wiring. The extraction gives 8.27 fF of wiring on XP
and 8.21 fF on XN, and the extracted comparator without mismatch has 0.07 mV of offset at tt and ff_hot and
0.02 mV at ss_cold (`signoff sim signoff/sar_adc.toml comp_offset --samples 0 --corner CORNER`).

Two kit rules that are easy to miss in a hand-placed block are drawn to: substrate ties on the VSS rails keep
every N+ area within 20 um of a tie (LU.b), and the spacing beside wide Metal1 to Metal5 follows the wide-metal
rules. signoff's DRC runs the kit's full deck, whose latch-up and metal tables hold both rules, so they are
judged there; the project has no measurement of its own for them, since it writes no check that signoff makes.

The droop row is missed through the comparator's input gate current while a held top plate sits at 0.95 V
(doc/design-notes.md); it stands in signoff/pending.

Wall times on this machine (one ngspice thread a run, the three corners in parallel): convert about 24 minutes
(17 minutes at tt on its last run), testmode about 9 minutes a sample, sample about 7.5 minutes a corner, the other
block benches seconds to a minute; the whole CI (`bash .ci/run` on a clean
clone, 8 cores) took 21 min 46 s on its last run (23 min 42 s on the one before) and ended SIGNOFF OPEN with 13 of 19 specification items passed and the other six
on the open list.

## On a fresh machine

    bash .ci/run          # installs what the checks use, builds the controller, runs the check below
    make check            # python3 -m pytest -q tests, then signoff run signoff/sar_adc.toml

`signoff` (the project's sign-off tool) is required, as are ngspice with its XSPICE code models, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which
CI prints; the IP is not signed off while that list holds a row.

Other targets: `make typ` (the whole converter at typical, codes against ideal), `make corners`,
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
| tests/ | pytest tests; tests/cases/ holds test inputs written here |
