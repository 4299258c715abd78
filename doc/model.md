# Behavioural model

The model (model/sar.py) is a 10-bit Vcm-based differential SAR conversion whose parameters come from
block decks run at the sign-off corner (model/blocks.py). Two command benches use it: `model`, which
estimates SNDR, DNL and INL, and `convert`, the whole-converter run on transistors, which compares the model's DC
codes with the transistors'.
`make model FIN=1.1k` runs the model bench at typical and prints its figures.

## Equations

The top plates hold the input through the measured sampling transfer. In DAC volts (the DAC voltage that
balances it) the held input is

    x = transfer(vin) + n_ktc,        n_ktc ~ N(0, sqrt(2 k T / C_total) / a)

where a = C_array / C_total is the top plates' attenuation of the DAC. Bit k (k = 0..8) of a side is C_k, and
C_array = C_0 + ... + C_8 + C_dummy. Once the decisions down to bit k have set their capacitors, the DAC holds

    D = sum_k s_k (VREF - VCM) (C_kP / C_arrayP + C_kN / C_arrayN),     s_k = +1 for d = 1, -1 for d = 0

and bit cycle Bk decides

    d_k = [ x - D + (v_os + n_cmp + M_k) / a >= 0 ],      code = sum_k d_k 2^k

The decision of Bk sets capacitor k-1; B0's sets none. The comparator's offset v_os, noise n_cmp and memory M_k
act at the top plates, hence the division by a. An ideal converter (binary capacitors, a = 1, transfer(vin) =
vin, no memory) gives code = floor((vin + 1 V) / LSB).

The comparator's memory is the charge that the first evaluation after a step of bit j moves onto the floating
top plates: m_j^down of TOPP - TOPN where the decision was 1 (TOPP stepped down, TOPN up), m_j^up where it was
0. The plates keep it, so bit cycle Bk decides on the sum over every step made before it,

    M_k = sum_{j = k..8} m_j(d_{j+1}),      m_j(1) = m_j^down,  m_j(0) = m_j^up

and M_9 = 0. The memory deck measures bits 8 and 7; a smaller bit takes bit 7's scaled by its step,
m_j = m_7 2^(j - 7), j = 0..6.

## Block figures

| Block | Deck | What the model takes |
|---|---|---|
| DAC | benches/dac_bitstep.sp | C_0 and the ratios C_k / C_0 (the dummy is one unit, C_0) |
| Sampling | benches/hold.sp | held TOPP - TOPN, the balancing code and its residue at 13 inputs (below) |
| Comparator offset | benches/comp_offset.sp | offset_mv, the systematic offset (no mismatch at a corner): the input at which the decision turns from 0 to 1, so v_os = -offset_mv |
| Comparator noise | benches/comp_noise.sp | noise_mv, a .noise estimate at the branch nodes' held operating point |
| Comparator memory | benches/comp_memory.sp | m_8 and m_7, down and up, from the comparator clocked as in a conversion (below) |
| Unit capacitor | the sign-off netlist | W and L of the unit, for its mismatch sigma |

From the hold deck's points j: with D_j the DAC voltage of code c_j, the plates see

    h_j - r_j = a D_j

so a is the least-squares ratio over the points, and the input that the DAC balances is x_j = D_j + r_j / a.
The sampling transfer is a least-squares polynomial of x_j against vin_j, of third order (every power up to
three); its rms residual over the points is printed.

### The transfer is a fitted curve, not a gain and an offset

An odd bow of the held voltage, k (u - u^3) with u = vin / 0.9 V (the sampling switch's charge injection, the
input pair's voltage-dependent gate capacitance), is zero at -0.9, 0 and +0.9 V. A model fed from those three
points alone would miss its third harmonic (about 0.65 LSB for a bow of 1 LSB at its peak, enough to take SNDR
from about 58 dB to about 54.5 dB at -1 dBFS). The hold deck therefore reads thirteen inputs, 0, +-0.05,
+-0.1, +-0.16, +-0.3, +-0.6 and +-0.9 V, the small ones in the region where each side sits near 0.5 V and the
sampling switch is weakest, and the model applies the whole fitted curve to every sample. A test plants a bow
that is zero at those three inputs and checks that SNDR falls by its third harmonic, and that a straight line
through the three points sees none of it (tests/test_sar.py).

### The sample-and-hold deck

benches/hold.sp holds sar_core (both sampling switches, both arrays, the comparator) with the comparator's
clock held low, so that the comparator loads the top plates and does nothing else. RST, SMP, UP[8:0] and
DN[8:0] are logic levels through 1 kOhm with 5 ns edges, and the inputs are VCM +- VIN/2 through 10 kOhm each.
Each input starts from power-up, with R and S one 2.4 MHz period each. The held differential is read 100 ns
after SMP's 50 % fall. Then every bit of the balancing code is set at once, as the controller would have set
it (the decision of bit k sets DN[k-1] = d and UP[k-1] = !d), and the residue is read 300 ns later. The
balancing code is the ideal SAR result for VIN (1 + g), with the deck parameter g = 0.037 near the converter's
gain error, so that the residue stays within a few LSB; any code serves, since the model reads its residue.

| Figure | Unit | Meaning |
|---|---|---|
| vin_K | V | applied differential input; K = 0..12 for -0.9, -0.6, -0.3, -0.16, -0.1, -0.05, 0, +0.05, +0.1, +0.16, +0.3, +0.6, +0.9 V |
| held_K | V | TOPP - TOPN 100 ns after SMP falls |
| code_K | | the balancing code, offset binary, its MSB the sign decision |
| residue_K | V | TOPP - TOPN 300 ns after the code is set |

A read that finds nothing fails the run, which then prints no figure.

### The memory deck

The comparator's tail is off in precharge, so the input pair's common source floats and follows the higher of
the two plates less a threshold. After a bit step that lowers the higher plate, the source is left at the
plates' earlier level; the next evaluation pulls it down, and it floats back only to the new level. Through
the pair's gate-to-source capacitance this moves both plates by a few tenths of a mV, nearly the same on each.
What differs between the two, the memory, is what the converter sees.

benches/comp_memory.sp holds sar_core (both sampling switches, both arrays, the comparator) with its inputs
and controls as in the hold deck, and clocks the comparator as a conversion does: CKC high in the second half
of each bit period from B9 on, the bits stepped one period at a time 3 ns after CKC's falling edge. The
comparator's decisions do not drive the bits. Four conversions, each from power-up, each with an input that
brings the evaluation after its last step near balance, as at the transitions that B8 decides near +-0.5 V
and B7 near +-0.75 V (g = 0.037 as in the hold deck):

| Figure | Unit | Input | Steps |
|---|---|---|---|
| memory_8_down_mv | mV | +0.5 V / (1 + g) | bit 8, TOPP down (d9 = 1) |
| memory_8_up_mv | mV | -0.5 V / (1 + g) | bit 8, TOPP up (d9 = 0) |
| memory_7_down_mv | mV | +0.75 V / (1 + g) | bits 8 and 7, TOPP down (d9 = d8 = 1) |
| memory_7_up_mv | mV | -0.75 V / (1 + g) | bits 8 and 7, TOPP up (d9 = d8 = 0) |

Two evaluations follow the last step with no step between them. Each figure is the change of TOPP - TOPN over
the first (read 1 ns before CKC rises and 1 ns before it falls, the comparator back in precharge) less the
change over the second, which every evaluation makes. The charge moves as the tail pulls the source down,
before the branches race, so the evaluation after the step already decides on it: at tt, from 5 ns after CKC
rises to the decision, the two evaluations' TOPP - TOPN differ by the figure within 0.002 mV. A read
that finds nothing fails the run, which then prints no figure. The deck takes about a minute a corner.

## Mismatch, noise and the estimate

The model bench draws 16 fixed-seed converters (seeds 0 to 15). Each unit capacitor of both arrays is drawn
with the relative sigma 1 % / sqrt(W L / um^2), the kit's MIM matching figure as its ngspice capacitor library
states it (section "Typical with mismatch modeling"): a bit of 2^k units gets 1 / sqrt(2^k) of it, each side its
own draws. The project row dac_unit_sigma shows that the kit's mismatch models give this sigma in the bit-step
deck. The comparator's offset is drawn about the deck's systematic offset with a sigma of 5 mV, the
specification's bound on it; it moves the codes but not the SNDR. Each draw converts a coherent record of
8192 samples at 200 kS/s, a -1 dBFS sine in bin 45 (1098.63 Hz for FIN = 1.1k; the bin is the odd one nearest
FIN), with kT/C and comparator noise, and a noiseless ramp of 256 points a nominal LSB over +-1.1 V for DNL
and INL (endpoint fit of the transitions, codes 1 to 1022).

| Figure | Meaning |
|---|---|
| sndr_db | the worst draw's SNDR, no window; an estimate, since the comparator's noise comes from .noise |
| dnl_lsb, inl_lsb | the largest magnitudes over the 16 draws |
| noise_quantisation_mv | LSB / sqrt(12) |
| noise_sampling_mv | the fitted transfer's distortion: the nominal converter's noiseless error above that of the same converter with a straight-line transfer |
| noise_dac_mismatch_mv | the worst draw's noiseless error above the nominal converter's |
| noise_comparator_mv | the comp_noise estimate, referred to the input |
| noise_memory_mv | the comparator's memory: the nominal converter's noiseless error above that of the same converter without it |
| noise_ktc_mv | sqrt(2 k T / C_total), referred to the input |
| noise_total_mv | the worst draw's error, from its SNDR |

Where a difference of error powers falls below zero the term is printed as 0. The worst draw's spectrum and
the worst-DNL draw's DNL and INL are written to spectrum.csv and linearity.csv in the bench's run folder, for
the datasheet.

## Agreement

The bench convert (model/convert.py) runs benches/convert.sp on the transistor converter, the comparator as
signoff simulates it, in five parts at once, and the model of the same corner with no noise and no mismatch, the
systematic offset and the memory included, on the DC inputs that the parts printed at their sampling instants: code_diff_lsb is
the largest |code_model - code_transistors|. The model's block decks run beside the parts, so that the bench
takes the time of its longest part.

## Transitions

The bench transitions (model/transitions.py, `make transitions`; no row uses it) finds the code transitions
511|512, 767|768 and 255|256 on the transistor converter and compares each with the model's. The model of the
corner (its block decks, no noise, no mismatch) gives the input v_model at which its code turns to the upper
code. Each transition then gets a convert deck of its own from power-up (model/convert.py, part_deck), the three
at once: five inputs 0.25 LSB apart about v_model, in rising order; a grid that holds no transition is moved on
by its width, at most twice; then four inputs 0.05 LSB apart in the step that holds it. The transition lies
between the highest input that gives a lower code and the next one, and the bench takes the middle of that
0.05 LSB interval.

| Figure | Unit | Meaning |
|---|---|---|
| transition_L_U_transistors_v | V | the transistors' transition between codes L and U |
| transition_L_U_model_v | V | the model's |
| transition_L_U_diff_lsb | LSB | model less transistors, within 0.025 LSB of the true difference |
| transitions_agreeing | | the transitions at which the model lies within 0.1 LSB of the transistors |
| transition_diff_lsb | LSB | the largest magnitude of the differences |

A deck that stops, a code that is missing or garbled, or codes that cross a transition twice fail the bench;
a model more than 0.1 LSB away is printed as such.
