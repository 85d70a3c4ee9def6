# ============================================================================
# loopnoise.py   Closed-loop noise transfers and integrated jitter
# ============================================================================
"""Noise transfers of the charge-pump loop to the output phase.

The filter is R in series with C1, in parallel with C2, driven by the pump
current. Frequencies are in hertz, phase noise is single-sideband L(f) in
1/Hz, and densities are one-sided.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

BAND_LOW  = 10e3
BAND_HIGH = 50e6


class LoopError(ValueError):
    """Loop values or a spectrum that cannot be used."""


@dataclass
class Loop:
    icp: float          # A
    kvco: float         # Hz/V
    r: float            # ohm
    c1: float           # F
    c2: float           # F
    n: int
    fref: float = 100e6
    delay: float = 0.0  # s, from the detector's input edge to the pump's charge

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "n", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"loop value {name} = {value!r} must be a positive number")
        if not (isinstance(self.delay, (int, float)) and math.isfinite(self.delay) and self.delay >= 0):
            raise LoopError(f"loop delay {self.delay!r} must be a number of seconds, zero or more")

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        series = self.r + 1 / (s * self.c1)
        return 1 / (s * self.c2 + 1 / series)

    def open_loop(self, frequency):
        """G(f) = (Icp / 2 pi) (2 pi Kvco / s) Z(s) exp(-s delay) / N."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kvco * self.impedance(frequency) * np.exp(-s * self.delay) / (s * self.n)

    def low_pass(self, frequency):
        """Reference phase to output phase, N at low frequency."""
        gain = self.open_loop(frequency)
        return self.n * gain / (1 + gain)

    def high_pass(self, frequency):
        """Oscillator phase to output phase, 1 at high frequency."""
        return 1 / (1 + self.open_loop(frequency))

    def pump(self, frequency):
        """Pump noise current at vctrl to output phase (rad/A)."""
        return 2 * np.pi / self.icp * self.low_pass(frequency)

    def resistor(self, frequency):
        """Noise voltage in series with R to output phase (rad/V)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        divider = (1 / (s * self.c2)) / (self.r + 1 / (s * self.c1) + 1 / (s * self.c2))
        return 2 * np.pi * self.kvco / s * divider * self.high_pass(frequency)

    def bandwidth(self):
        return closed_loop_bandwidth(self.low_pass, self.n)


def closed_loop_bandwidth(transfer, n, high=1e10):
    """Frequency where |transfer| / n falls to 1 / sqrt(2), above any peaking, below high."""
    grid = np.geomspace(1e2, high, 2000)
    relative = np.abs(transfer(grid)) / n - 1 / math.sqrt(2)
    falls = np.nonzero((relative[:-1] > 0) & (relative[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError(f"the loop never falls to -3 dB between 100 Hz and {high / 1e9:g} GHz")
    start = falls[-1]
    return optimize.brentq(lambda f: abs(transfer(f)) / n - 1 / math.sqrt(2),
                           grid[start], grid[start + 1], xtol=1e-3)


def frequency_grid(low=BAND_LOW, high=BAND_HIGH, points=1200):
    return np.geomspace(low, high, points)


def sampled_edge_noise(frequency, sigma, fref):
    """L(f) at the detector of an edge jitter sigma (s rms) drawn afresh every reference edge.

    The jitter is white up to fref / 2, with one-sided density sigma^2 / (fref / 2)
    in s^2/Hz, and the phase of the reference is 2 pi fref times it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = sigma ** 2 / (fref / 2)
    return np.where(frequency <= fref / 2, 0.5 * (2 * np.pi * fref) ** 2 * density, 0.0)


def gated_noise(frequency, source_frequency, density, duty, fref, harmonics=200):
    """Mean density of a stationary noise current passed for duty of every reference period.

    The gate is a rectangular pulse whose Fourier coefficients are
    duty sinc(k duty). The baseband term is duty^2 S(f), and harmonic k folds
    S(k fref) down with weight 2 duty^2 sinc^2(k duty). Harmonics above the
    sweep take its last density, so a flat density gives duty S.
    """
    frequency = np.asarray(frequency, dtype=float)
    source_frequency = np.asarray(source_frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < duty < 1:
        raise LoopError(f"duty {duty:g} is not between 0 and 1")
    if source_frequency.shape != density.shape or source_frequency.size < 2:
        raise LoopError("a density needs one value a frequency, two points at least")
    if np.any(np.diff(source_frequency) <= 0) or source_frequency[0] <= 0 or np.any(density < 0):
        raise LoopError("the density's frequencies must rise from above zero, its values not negative")
    if frequency.min() < source_frequency[0] or frequency.max() > source_frequency[-1]:
        raise LoopError("the density does not cover the offsets asked for")

    def at(points):
        logs = np.interp(np.log(points), np.log(source_frequency), np.log(np.maximum(density, 1e-300)))
        return np.exp(logs)

    orders = np.arange(1, harmonics + 1)
    weights = 2 * duty ** 2 * np.sinc(orders * duty) ** 2
    harmonic = np.minimum(orders * fref, source_frequency[-1])
    folded = float(np.sum(weights * at(harmonic)))
    folded += max(duty - duty ** 2 - float(np.sum(weights)), 0.0) * density[-1]
    return duty ** 2 * at(frequency) + folded


def integrated_jitter(frequency, ssb, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of L(f) integrated over [low, high], as 2 times the integral of L.

    The spectrum is interpolated in log-log between its points, and each
    segment is integrated as the power law that joins its ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.shape != ssb.shape or frequency.ndim != 1 or frequency.size < 2:
        raise LoopError("frequency and L(f) must be 1-D arrays of one length, two points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ssb))):
        raise LoopError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies must be positive and rise")
    if np.any(ssb < 0):
        raise LoopError("the spectrum holds a negative density")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise LoopError(f"band {low:.4g} to {high:.4g} Hz is not inside the spectrum's "
                        f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(np.log(points), np.log(frequency), np.log(np.maximum(ssb, 1e-300)))
    values = np.exp(values)
    values[values <= 1e-299] = 0.0

    total = 0.0
    for f0, f1, l0, l1 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if l0 == 0 or l1 == 0:
            total += 0.5 * (l0 + l1) * (f1 - f0)
            continue
        slope = math.log(l1 / l0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += l0 * f0 * math.log(f1 / f0)
        else:
            total += l0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier)
