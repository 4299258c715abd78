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

Run by `make crossings` (`signoff sim crossings/sar_adc_crossings.toml comp_decide comp_noise sample
dac_bitstep dac_settle`); comp_decide and dac_bitstep were run again by `signoff sim
crossings/sar_adc_crossings.toml comp_decide` and `... dac_bitstep` after the two bench repairs below.

| Row | Limit | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| comp_decision, +-1 mV held (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_decision_half, +-0.5 mV held (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_hold_skew (extracted) | 1 | 1 | 1 | 1 | 1 |
| comp_delay, ns (extracted) | 150 | 17.83 | 14.53 | 16.97 | 13.02 |
| comp_noise, mV rms, a .noise estimate (extracted) | 0.4 | 0.134 | 0.160 | 0.134 | 0.155 |
| dac_ratio, % (schematic) | 0.1 | 0.00003 | 0.0017 | 0.00003 | 0.00024 |
| dac_settling, LSB of one side (schematic; the comparator is one input device of the bench) | 0.25 | 0.021 | **0.374, missed** | 0.050 | **0.319, missed** |
| sample_settle, LSB (schematic, extracted comparator load) | 0.25 | 0.067 | 0.0065 | 0.048 | 0.0035 |
| sample_memory, LSB | 0.1 | 0.0062 | 0.0065 | 0.0020 | 0.0045 |
| sample_droop, LSB, comparator clocked | 0.25 | 0.135 | **2.11, missed** | 0.158 | **1.95, missed** |
| droop with the comparator idle, LSB (reported) | | 0.062 | 0.193 | 0.016 | 0.177 |

## What the crossings found

- comp_decide stopped on 'timestep too small' at the first evaluation at ff_hot_low, and, with steps of
  at most 1 ns, later at ss_cold_typ and ss_bcs: the bench's bottom-plate nodes had no capacitance
  to the substrate. The bench now gives them 100 fF (the order of sar_cdac's own bottom-plate wiring)
  and starts with 5 ps steps; all seven corners run through. A bench repair, with no change of circuit.
- dac_bitstep read 0.39 % at ff_hot_low. There the off VREF switches of the other bits have their gate
  only 0.08 V above VREF and leak about 1e-5 of VREF's AC test signal into their bottom plates, which
  the bench took for the selected bit's charge. A converter's VREF is DC, so this is no weight error;
  the bench now subtracts the current measured with no bit selected, and reads 0.0017 %.
- dac_settling and sample_droop are missed at ff, 70 C, at either supply. Neither is a settling or a
  switch fault: with the comparator's input gate taken out of dac_settle, ff_hot_low reads 0.011 LSB, and
  the droop with the comparator idle is within its row. The comparator's input pair draws gate current
  while its gate sits well above the discharged tail for the rest of each evaluation. Both cases stand in
  signoff/pending (crossing_dac_settling, crossing_sample_droop) with sample_droop, whose fix, a tail that
  turns off once both branches have fallen, belongs to sar_comp and its layout.
