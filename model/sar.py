"""Behavioural model of the sar_adc converter: a Vcm-based differential SAR conversion.

Sampling. The top plates hold the input through the measured sampling transfer, a polynomial fitted to the
sample-and-hold deck; x is the held input in DAC volts (the DAC voltage that balances it), plus kT/C noise:
    x = transfer(vin) + n_ktc,        n_ktc ~ N(0, sqrt(2 k T / C_total) / attenuation)

DAC. Bit k (k = 0..8) of each side is C_k; the array of a side is C_array = C_0 + C_1 + ... + C_8 + C_dummy.
A decision d moves bit k's bottom plate of the P side by -s * (VREF - VCM) and that of the N side by +s * (VREF -
VCM), with s = +1 for d = 1 and -1 for d = 0, so after the bits down to k are set the DAC holds
    D = sum_k s_k (VREF - VCM) (C_kP / C_arrayP + C_kN / C_arrayN)

Comparator. The bit cycle Bk compares the held input with the DAC, referred to the input; its offset, noise and
memory act at the top plates, which see the difference through the attenuation C_array / C_total:
    d_k = [ x - D + (v_os + n_cmp + M_k) / attenuation >= 0 ],     code = sum_k d_k 2^k   (k = 9..0)
Decision 9 (B9) sets bit 8, and so on: the decision of Bk sets bit k-1, and B0's decision sets none. The first
evaluation after a step of bit j moves TOPP - TOPN by m_j (m_j^down where the decision was 1 and TOPP stepped
down, m_j^up where it was 0), and the plates keep it, so Bk decides on the sum over the steps made before it:
    M_k = sum_{j=k..8} m_j(d_{j+1})

An ideal converter has C_k = 2^k units, C_dummy one unit, attenuation 1 and transfer(vin) = vin, which gives
code = floor((vin + 1 V) / LSB) with LSB = 2 V / 1024.
"""

import dataclasses

import numpy as np

BITS = 10
DAC_BITS = BITS - 1
CODES = 2 ** BITS
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """The model's parameters are missing or make no converter."""


@dataclasses.dataclass
class Side:
    """One side's capacitor array: bit capacitors C_0..C_8 and the dummy, in farads."""
    bits: np.ndarray
    dummy: float

    def __post_init__(self):
        self.bits = np.asarray(self.bits, dtype=float)
        if self.bits.shape != (DAC_BITS,) or not np.all(np.isfinite(self.bits)) or np.any(self.bits <= 0):
            raise ModelError(f"a side needs {DAC_BITS} positive bit capacitors, got {self.bits!r}")
        if not (np.isfinite(self.dummy) and self.dummy > 0):
            raise ModelError(f"the dummy capacitor must be positive, got {self.dummy!r}")

    @property
    def array(self):
        return float(self.bits.sum() + self.dummy)

    @property
    def weights(self):
        return self.bits / self.array

    @classmethod
    def binary(cls, unit):
        return cls(unit * 2.0 ** np.arange(DAC_BITS), unit)


@dataclasses.dataclass
class Converter:
    """Everything the conversion needs, in volts, farads and kelvin."""
    p: Side
    n: Side
    transfer: np.polynomial.Polynomial     # vin -> held input in DAC volts
    attenuation: float = 1.0               # C_array / C_total of a side: top-plate parasitics
    vstep: float = 0.5                     # VREF - VCM
    offset: float = 0.0                    # comparator offset at the top plates, added to its input
    noise: float = 0.0                     # comparator noise at the top plates, rms
    temperature: float = 300.0
    memory_down: np.ndarray = None         # m_j^down of bits 0..8, differential at the top plates
    memory_up: np.ndarray = None           # m_j^up

    def __post_init__(self):
        for name in ("memory_down", "memory_up"):
            value = getattr(self, name)
            value = np.zeros(DAC_BITS) if value is None else np.asarray(value, dtype=float)
            if value.shape != (DAC_BITS,) or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} needs {DAC_BITS} finite values, one a bit, got {value!r}")
            setattr(self, name, value)

    @property
    def c_total(self):
        return 0.5 * (self.p.array + self.n.array) / self.attenuation

    @property
    def ktc_rms(self):
        """Differential kT/C of the two top plates, referred to the input."""
        return np.sqrt(2 * BOLTZMANN * self.temperature / self.c_total) / self.attenuation

    @property
    def steps(self):
        """The DAC's differential step of each bit, in volts."""
        return self.vstep * (self.p.weights + self.n.weights)

    def convert(self, vin, rng=None, noisy=True):
        """Codes of the inputs vin (volts, differential). Noise needs an rng and noisy=True."""
        vin = np.asarray(vin, dtype=float)
        x = self.transfer(vin)
        comparator_noise = 0.0
        if noisy and rng is not None:
            x = x + rng.normal(0.0, self.ktc_rms, vin.shape)
        steps = self.steps
        dac = np.zeros_like(x)
        memory = np.zeros_like(x)
        code = np.zeros(vin.shape, dtype=int)
        for k in range(BITS - 1, -1, -1):
            if noisy and rng is not None and self.noise > 0:
                comparator_noise = rng.normal(0.0, self.noise, vin.shape)
            decision = x - dac + (self.offset + comparator_noise + memory) / self.attenuation >= 0
            code += decision.astype(int) << k
            if k > 0:
                dac += np.where(decision, 1.0, -1.0) * steps[k - 1]
                memory += np.where(decision, self.memory_down[k - 1], self.memory_up[k - 1])
        return code


def ideal(unit=2.35e-15, **kwargs):
    return Converter(Side.binary(unit), Side.binary(unit), np.polynomial.Polynomial([0.0, 1.0]), **kwargs)


def draw_mismatch(converter, sigma_unit, rng):
    """A copy of the converter whose every unit capacitor is drawn with relative sigma sigma_unit: a bit of 2^k
    units gets sigma_unit / sqrt(2^k), the dummy (one unit) sigma_unit, each side its own draws."""
    def drawn(side):
        units = 2.0 ** np.arange(DAC_BITS)
        bits = side.bits * (1 + rng.normal(0.0, 1.0, DAC_BITS) * sigma_unit / np.sqrt(units))
        return Side(bits, side.dummy * (1 + rng.normal(0.0, sigma_unit)))
    return dataclasses.replace(converter, p=drawn(converter.p), n=drawn(converter.n))


@dataclasses.dataclass
class Record:
    """A coherent sine record: `length` samples at fs with the input in bin `cycles` (odd, so coprime with a
    power-of-two length)."""
    length: int
    cycles: int
    fs: float = 200e3
    amplitude: float = 10 ** (-1 / 20)      # -1 dBFS of the 1.0 V differential peak
    phase: float = 0.3

    def __post_init__(self):
        if self.length < 64 or self.length & (self.length - 1):
            raise ModelError(f"the record length must be a power of two of 64 or more, got {self.length}")
        if not 0 < self.cycles < self.length // 2 or np.gcd(self.cycles, self.length) != 1:
            raise ModelError(f"the input bin must be coprime with the length and below Nyquist, got {self.cycles}")

    @classmethod
    def near(cls, fin, length=8192, fs=200e3):
        cycles = int(round(fin * length / fs))
        if cycles % 2 == 0:
            cycles += 1 if fin * length / fs >= cycles else -1
        return cls(length, max(cycles, 1), fs)

    @property
    def fin(self):
        return self.cycles * self.fs / self.length

    def vin(self):
        n = np.arange(self.length)
        return self.amplitude * np.sin(2 * np.pi * self.cycles * n / self.length + self.phase)


@dataclasses.dataclass
class Spectrum:
    sndr_db: float
    power_dbfs: np.ndarray        # one-sided, bins 0..length/2, against a full-scale sine
    error_rms_lsb: float          # everything but DC and the input bin


def spectrum(codes, cycles):
    """SNDR of a coherent record of codes: the input bin against every other bin but DC (no window)."""
    codes = np.asarray(codes, dtype=float)
    length = codes.size
    if length < 64 or not 0 < cycles < length // 2:
        raise ModelError(f"a record of {length} codes has no input bin {cycles}")
    amplitude = np.fft.rfft(codes - codes.mean()) / length
    power = 2 * np.abs(amplitude) ** 2
    power[0] = 0.0
    if length % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    error = power.sum() - signal
    if signal <= 0 or error <= 0:
        raise ModelError("the record holds no signal, or no error at all")
    full_scale = (CODES / 2) ** 2 / 2
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return Spectrum(10 * np.log10(signal / error), dbfs, float(np.sqrt(error)))


@dataclasses.dataclass
class Linearity:
    dnl: np.ndarray               # codes 1..1022
    inl: np.ndarray               # transitions 1..1023, against their endpoint line
    missing: int

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))


def linearity(converter, points_per_lsb=256, span=1.1):
    """DNL and INL from a noiseless ramp over +-span volts with points_per_lsb points a nominal LSB: each code's
    width is its count of ramp points, each transition the ramp level where the count below it ends."""
    lsb = 2.0 / CODES
    count = int(2 * span / lsb * points_per_lsb)
    ramp = np.linspace(-span, span, count)
    step = ramp[1] - ramp[0]
    codes = converter.convert(ramp, noisy=False)
    if codes.min() > 0 or codes.max() < CODES - 1:
        raise ModelError("the ramp does not reach both end codes: the transfer leaves part of the range unused")
    hits = np.bincount(codes, minlength=CODES)
    transitions = ramp[0] + step * np.cumsum(hits)[:-1]          # transition k lies below code k, k = 1..1023
    widths = hits[1:-1] * step
    mean_width = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = widths / mean_width - 1
    line = transitions[0] + mean_width * np.arange(CODES - 1)
    inl = (transitions - line) / mean_width
    return Linearity(dnl, inl, int(np.sum(hits[1:-1] == 0)))


def transition(converter, code, span=1.1, tolerance=1e-9):
    """The input in volts at which the noiseless converter's code turns from below `code` to `code` or above: the
    first point of a ramp over +-span that reaches it, then a bisection to `tolerance`."""
    if not 0 < code < CODES:
        raise ModelError(f"no transition below code {code}")
    ramp = np.linspace(-span, span, 2 ** 14 + 1)
    reached = np.nonzero(converter.convert(ramp, noisy=False) >= code)[0]
    if reached.size == 0 or reached[0] == 0:
        raise ModelError(f"the ramp over +-{span} V does not cross into code {code}")
    low, high = ramp[reached[0] - 1], ramp[reached[0]]
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if converter.convert(np.array([middle]), noisy=False)[0] >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_transfer(vin, x, order=3):
    """Least-squares polynomial of the held input x against vin, every power up to `order` (odd and even)."""
    vin = np.asarray(vin, dtype=float)
    x = np.asarray(x, dtype=float)
    if order < 3:
        raise ModelError("the sampling transfer needs a fit of third order or more")
    if vin.shape != x.shape or vin.size < order + 2 or len(np.unique(vin)) < order + 2:
        raise ModelError(f"a fit of order {order} needs {order + 2} distinct points, got {vin.size}")
    return np.polynomial.Polynomial.fit(vin, x, order).convert()


def decisions(code):
    """The ten decisions of a code, d9 first."""
    if not 0 <= code < CODES:
        raise ModelError(f"no 10-bit code: {code}")
    return [(code >> k) & 1 for k in range(BITS - 1, -1, -1)]


def dac_voltage(code, p, n, vstep):
    """The DAC's differential voltage once a code's decisions have set every bit (decision k sets bit k-1)."""
    signs = np.array([1.0 if d else -1.0 for d in decisions(code)[:-1]])      # d9..d1 set bits 8..0
    return float(np.sum(signs * vstep * (p.weights + n.weights)[::-1]))
