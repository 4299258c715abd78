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

(not yet written)

<!-- end of crossings -->

## What the crossings found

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
