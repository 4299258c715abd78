"""The model's block figures: the block decks at the sign-off corner, read into the converter's parameters.

    DAC         benches/dac_bitstep.sp: C_0 and the ratios C_k / C_0; the dummy is one unit, taken as C_0.
    sampling    benches/hold.sp: at each input vin_j the held differential top-plate voltage h_j, the code c_j whose
                decisions set the DAC, and the residue r_j left on the top plates. With D_j the DAC voltage of c_j
                (model.sar.dac_voltage), the top plates see D_j attenuated by a = C_array / C_total:
                    h_j - r_j = a D_j       (a by least squares over the points)
                and the input that the DAC balances, in DAC volts, is x_j = D_j + r_j / a; the sampling transfer
                is the polynomial fit of x_j against vin_j.
    comparator  benches/comp_offset.sp (offset_mv, no mismatch at a corner: the input at which the decision turns
                from 0 to 1, so the comparator adds its negative, v_os = -offset_mv), benches/comp_noise.sp (noise_mv,
                a .noise estimate) and benches/comp_memory.sp: memory_K_down_mv and memory_K_up_mv, what the first
                evaluation after a step of bit K (8 or 7) leaves on TOPP - TOPN, where TOPP stepped down or up.
                Each smaller bit j takes bit 7's scaled by its step, m_j = m_7 2^(j - 7), since the pair's common
                source is left high by the step.
"""

import dataclasses
import time

import numpy as np

from . import sar
from .netlist import NetlistError, flatten, number, read
from .spice import BenchError, Deck, figure, plain_deck, values

HOLD_POINTS = 13
MEMORY_BITS = (8, 7)
ARRAY_CELL = "sar_cdac"
ARRAY_UNITS = 2 ** sar.DAC_BITS
# cap_cmim matching, sigma(C)/C = 1 % / sqrt(W L / um^2): the kit's MIM capacitor mismatch figure
MIM_MATCHING_PCT_UM = 1.0


@dataclasses.dataclass
class Hold:
    vin: np.ndarray
    held: np.ndarray
    code: np.ndarray
    residue: np.ndarray


def read_bitstep(log):
    found = values(log)
    c0 = figure(found, "c0_ff", "dac_bitstep") * 1e-15
    ratios = [1.0] + [figure(found, f"ratio{k}", "dac_bitstep") for k in range(1, sar.DAC_BITS)]
    if not c0 > 0 or not all(r > 0 for r in ratios):
        raise BenchError(f"the dac_bitstep deck printed a capacitance of zero or less: c0 {c0}, ratios {ratios}")
    return sar.Side(c0 * np.array(ratios), c0)


def read_hold(log):
    found = values(log)
    columns = {name: [] for name in ("vin", "held", "code", "residue")}
    for j in range(HOLD_POINTS):
        for name in columns:
            columns[name].append(figure(found, f"{name}_{j}", "hold"))
    codes = np.array(columns["code"])
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= sar.CODES):
        raise BenchError(f"the hold deck printed a code that is no 10-bit integer: {codes}")
    return Hold(np.array(columns["vin"]), np.array(columns["held"]), codes.astype(int), np.array(columns["residue"]))


def sampling(hold, side, vstep, order=3):
    """(attenuation a, transfer polynomial, rms fit residual in volts) from the hold deck's points."""
    dac = np.array([sar.dac_voltage(c, side, side, vstep) for c in hold.code])
    moved = hold.held - hold.residue
    if not np.any(dac):
        raise BenchError("the hold deck's codes set no DAC voltage")
    attenuation = float(np.dot(moved, dac) / np.dot(dac, dac))
    if not 0.5 < attenuation <= 1.0:
        raise BenchError(f"top-plate attenuation {attenuation:.4f} is no capacitive divider's")
    balanced = dac + hold.residue / attenuation
    transfer = sar.fit_transfer(hold.vin, balanced, order)
    residual = float(np.sqrt(np.mean((transfer(hold.vin) - balanced) ** 2)))
    return attenuation, transfer, residual


def unit_area_um2(netlist):
    """W L of the unit capacitor in the sign-off netlist: every cap_cmim of sar_cdac with its top plate on TOP, the
    schematic's tree or a flat extraction, all of one size, 512 of them (bits 0..8 and the dummy)."""
    leaves = flatten(read(netlist), ARRAY_CELL)
    sizes = [(number(leaf.element.param("w", "")), number(leaf.element.param("l", ""))) for leaf in leaves
             if leaf.model == "cap_cmim" and leaf.nodes[0].lower() == "top"]
    if len(sizes) != ARRAY_UNITS:
        raise NetlistError(f"{ARRAY_CELL} holds {len(sizes)} cap_cmim on its top plate, not {ARRAY_UNITS}")
    if len(set(sizes)) != 1:
        raise NetlistError(f"the units of {ARRAY_CELL} differ in size: {sorted(set(sizes))}")
    w, l = sizes[0]
    return w * l * 1e12


def unit_sigma(netlist):
    return MIM_MATCHING_PCT_UM / 100 / np.sqrt(unit_area_um2(netlist))


def run_all(names, header, netlist, folder, beside=False, at_once=None):
    """The logs of the block decks benches/NAME.sp, run at once (at most at_once of them at a time, each next one
    started as one ends), all but the first beside it (all of them where beside: they run beside another deck of
    the bench); the first that fails fails them all."""
    decks, logs = {}, {}
    try:
        for k, name in enumerate(names):
            while at_once and len(decks) - len(logs) >= at_once:
                ended = [n for n, deck in decks.items() if n not in logs and deck.done()]
                for n in ended:
                    logs[n] = decks[n].result()
                if not ended:
                    time.sleep(1)
            decks[name] = Deck(plain_deck(f"benches/{name}.sp", header, netlist), name, folder,
                               beside=beside or k > 0)
        for name, deck in decks.items():
            if name not in logs:
                logs[name] = deck.result()
        return {name: logs[name] for name in names}
    finally:
        for deck in decks.values():
            deck.stop()


def read_memory(log):
    """(m^down, m^up) of bits 0..8 in volts from the comp_memory deck's figures in mV."""
    found = values(log)
    down, up = np.zeros(sar.DAC_BITS), np.zeros(sar.DAC_BITS)
    for bit in MEMORY_BITS:
        down[bit] = figure(found, f"memory_{bit}_down_mv", "comp_memory") * 1e-3
        up[bit] = figure(found, f"memory_{bit}_up_mv", "comp_memory") * 1e-3
    if not (np.all(np.isfinite(down)) and np.all(np.isfinite(up))):
        raise BenchError(f"the comp_memory deck printed a memory that is no finite number: {down}, {up}")
    smallest = min(MEMORY_BITS)
    for bit in range(smallest):
        down[bit] = down[smallest] * 2.0 ** (bit - smallest)
        up[bit] = up[smallest] * 2.0 ** (bit - smallest)
    return down, up


def converter(header, netlist, folder, vstep, temperature, noise=True, order=3, beside=False, at_once=None):
    """The nominal converter of this corner (no mismatch) and the block figures it came from. The block decks run
    at once, each in its own ngspice (all beside another deck of the bench where beside, at most at_once at a
    time where given)."""
    names = ["hold", "comp_memory", "comp_offset", "dac_bitstep"] + (["comp_noise"] if noise else [])
    logs = run_all(names, header, netlist, folder, beside, at_once)
    side = read_bitstep(logs["dac_bitstep"])
    hold = read_hold(logs["hold"])
    attenuation, transfer, residual = sampling(hold, side, vstep, order)
    offset = -figure(values(logs["comp_offset"]), "offset_mv", "comp_offset") * 1e-3
    comparator_noise = 0.0
    if noise:
        comparator_noise = figure(values(logs["comp_noise"]), "noise_mv", "comp_noise") * 1e-3
    memory_down, memory_up = read_memory(logs["comp_memory"])
    model = sar.Converter(side, side, transfer, attenuation, vstep, offset, comparator_noise, temperature,
                          memory_down, memory_up)
    return model, hold, residual
