# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges
that no locked corner holds. The comparator, the DAC array and the sampling switches are the extractions of
their layouts (layout/sar_comp.py, layout/sar_cdac.py, layout/sar_sw.py); the wiring between them in sar_core's
benches is estimated. The rows repeat the limits of the locked comparator rows and of the project's rows;
crossings/sar_adc_crossings.toml holds the corners, the benches and the rows.

| Crossing | Process | Supply | Temperature | Passives (res, cap) |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 0 C | typical |
| ff_hot_low | ff | 1.08 V | 70 C | typical |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

## Results

<!-- crossings: written by model/crossings.py (make crossings) from the runs that it names -->

From `signoff sim crossings/sar_adc_crossings.toml comp_decide comp_noise dac_bitstep --out build/crossings_blocks`; `signoff sim crossings/sar_adc_crossings.toml sample sample_settle dac_settle --out build/crossings_sw`; `signoff sim crossings/sar_adc_crossings.toml sample_settle --out build/crossings_settle`, the last ended 2026-12-25 14:16 UTC. A value is the worst of the row's places at that crossing; (missed) marks one outside the row's limit.

| Row | Limit | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| comp_decision | at least 1 | 1 | 1 | 1 | 1 |
| comp_delay | at most 150 ns | 18.77 | 15.06 | 17.89 | 13.91 |
| comp_hold_skew | at least 1 | 1 | 1 | 1 | 1 |
| comp_decision_half | at least 1 | 1 | 1 | 1 | 1 |
| comp_noise | at most 0.4 mV | 0.1342 | 0.1597 | 0.1341 | 0.1551 |
| dac_dnl | at most 0.1 LSB | 0.04296 | 0.04296 | 0.04687 | 0.03906 |
| dac_settling | at most 0.25 LSB | 0.1914 | 0.1101 | 0.2021 | 0.2461 |
| sample_settle | at most 0.25 LSB | 0.05688 | 0.0004096 | 0.03246 | 0.000256 |
| sample_memory | at most 0.1 LSB | 0.00512 | 0.004198 | 0.00512 | 0.00343 |
| sample_droop | at most 0.25 LSB | 0.1667 | 0.1075 | 0.1698 | 0.07998 |

<!-- end of crossings -->

The runs were made on the drawn blocks: comp_decide, comp_noise and dac_bitstep (which simulate sar_comp or sar_cdac
alone) on commit 2688220, the others on commit 7124e3d, whose sar_sw has its widened inner NMOS; the blocks have
not changed since. The crossings' own sample_settle runs in the second command stopped at their 30-minute time-out
on a machine loaded five times over, so the third command ran them again.

## What the crossings found

- On the drawn blocks, dac_settling reads 0.246 LSB at ff_wcs against its 0.25 LSB, the nearest any row comes to
  its limit at a crossing: the drawn array's wcs capacitors are 10 % heavier, and most of the figure is the
  comparator's memory of the plate's earlier level after a step down (doc/design-notes.md), not settling. On the
  schematic array it read 0.127 there.
- sample_settle is now its own bench at a relative tolerance of 1e-7 (doc/design-notes.md, Sampling settle); at the
  crossings it reads at most 0.057 LSB, at ss_cold_typ.

- comp_decide stopped on 'timestep too small' at the first evaluation at ff_hot_low, and, with steps of
  at most 1 ns, later at ss_cold_typ and ss_bcs: the bench's bottom-plate nodes had no capacitance
  to the substrate. The bench now gives them 100 fF (the order of sar_cdac's own bottom-plate wiring)
  and starts with 5 ps steps; all seven corners run through. A bench repair, with no change of circuit.
- dac_bitstep read 0.39 % at ff_hot_low. There the off VREF switches of the other bits have their gate
  only 0.08 V above VREF and leak about 1e-5 of VREF's AC test signal into their bottom plates, which
  the bench took for the selected bit's charge. A converter's VREF is DC, so this is no weight error;
  the bench now subtracts the current measured with no bit selected, and reads 0.0017 %.
- sample_droop was missed at ff, 70 C, at either supply, through the comparator input pair's gate current
  while it sat at full gate drive for the rest of each evaluation. The comparator now returns to precharge
  once it has decided, and the row is met at all four crossings.
- dac_settling was missed at ff, 70 C through the bench's comparator load, one input device held at full gate
  drive for the whole run, a state that the comparator now leaves about 1 ns after each decision. The bench now
  loads the plate with the extracted comparator, clocked as in a conversion, and the row is met at all four
  crossings; its largest part is now the comparator's memory of the plate's earlier level after a step down
  (doc/design-notes.md).
