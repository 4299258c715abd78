# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges
that no locked corner holds. The comparator is the extraction of its layout (layout/sar_comp.py); the
switches and the DAC are schematic. The rows repeat the limits of the locked comparator rows and of the
project's rows; crossings/sar_adc_crossings.toml holds the corners, the benches and the rows.

| Crossing | Process | Supply | Temperature | Passives (res, cap) |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 0 C | typical |
| ff_hot_low | ff | 1.08 V | 70 C | typical |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

## Results

Run after the comparator's self-timed precharge: the benches of `make crossings` (comp_decide, comp_noise, sample,
dac_bitstep and dac_settle), one bench and one crossing at a time
(`signoff sim crossings/sar_adc_crossings.toml BENCH --corner CROSSING`), with the comparator extracted from the
drawn layout. sample took 1000 to 1235 s a crossing.

| Row | Limit | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| comp_decision, +-1 mV held (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_decision_half, +-0.5 mV held (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_hold_skew (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_delay, ns (extracted) | 150 | 18.77 | 15.06 | 17.89 | 13.92 |
| comp_noise, mV rms, a .noise estimate (extracted) | 0.4 | 0.134 | 0.160 | 0.134 | 0.155 |
| dac_ratio, % (schematic) | 0.1 | 0.00003 | 0.0017 | 0.00003 | 0.00024 |
| dac_settling, LSB of one side (schematic, extracted comparator clocked as load) | 0.25 | 0.213 | 0.123 | 0.231 | 0.127 |
| sample_settle, LSB (schematic, extracted comparator load) | 0.25 | 0.057 | 0.0011 | 0.022 | 0.0008 |
| sample_memory, LSB | 0.1 | 0.0026 | 0.0050 | 0.0024 | 0.0047 |
| sample_droop, LSB, comparator clocked | 0.25 | 0.180 | 0.087 | 0.193 | 0.079 |
| droop with the comparator idle, LSB (reported) | | 0.058 | 0.190 | 0.016 | 0.179 |

The first run, with the earlier comparator, read 2.11 and 1.95 LSB of sample_droop at ff_hot_low and ff_wcs.
dac_settle was run again (`signoff sim crossings/sar_adc_crossings.toml dac_settle`) once its load was the
clocked comparator; with the earlier stand-in gate it read 0.021, 0.374, 0.050 and 0.319 LSB.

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
