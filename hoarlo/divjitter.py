# ============================================================================
# divjitter.py   Divider-added jitter budget from latch noise
# ============================================================================
"""Jitter that the CML divide-by-4 adds to the oscillator output.

The slave latch is described by noise files from benches/div_noise.sp, one
for each frozen operating point. The current density in each file is the
equivalent noise current at the slave output q that gives the whole
differential noise at the next stage's clock followers, so the noise of both
latch outputs and of the followers is already in it. The same bench writes
the kick set (div_kick_ref.txt and div_kick_NN.txt) into the folder of the
noise files, and the budget stops if it is not there.

Times are in seconds, frequencies in hertz and densities one-sided, as
ngspice prints them.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate

from hoarlo.loopnoise import closed_loop_bandwidth
from hoarlo.waves import WaveError, crossings, read_wrdata

REF_FREQUENCY = 100e6
BAND_LOW      = 10e3
BAND_HIGH     = 50e6

LOOP_DEFAULTS = {
    "kvco": 250e6,
    "icp":  100e-6,
    "r":    12.5e3,
    "c1":   30.7e-12,
    "c2":   1.0e-12,
    "n":    28,
}

COLUMNS = ("inoise_spectrum", "zq", "vd", "holding")


class NoiseFileError(ValueError):
    """A noise file that is missing, empty, garbled or inconsistent."""


# ----------------------------------------------------------------------------
# Noise files
# ----------------------------------------------------------------------------

@dataclass
class NoisePoint:
    frequency: np.ndarray
    density: np.ndarray
    impedance: np.ndarray
    vdiff: float
    hold: bool
    source: str


def read_noise_file(path):
    """One frozen operating point written by div_noise.sp."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"noise file {path} does not exist")
    try:
        frequency, columns = read_wrdata(path)
    except WaveError as error:
        raise NoiseFileError(str(error)) from error
    if not isinstance(columns, dict):
        raise NoiseFileError(f"noise file {path} has no header line of vector names")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise NoiseFileError(f"noise file {path} lacks the column(s) {', '.join(missing)}")
    if frequency.size < 4:
        raise NoiseFileError(f"noise file {path} holds {frequency.size} frequencies, fewer than 4")
    if frequency[0] <= 0:
        raise NoiseFileError(f"noise file {path} starts at a frequency that is not positive")

    density = columns["inoise_spectrum"]
    impedance = columns["zq"]
    if np.any(density <= 0) or np.any(impedance <= 0):
        raise NoiseFileError(f"noise file {path} holds a density or impedance that is not positive")
    vdiff = columns["vd"]
    hold = columns["holding"]
    if np.ptp(vdiff) > 1e-9 or np.ptp(hold) > 0 or hold[0] not in (0.0, 1.0):
        raise NoiseFileError(f"noise file {path}: vd and holding must be constant, holding 0 or 1")

    return NoisePoint(frequency, density, impedance, float(vdiff[0]), bool(hold[0]), str(path))


def expand_paths(arguments):
    """Files as given, with a folder standing for its div_noise_*.txt."""
    paths = []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            found = sorted(path.glob("div_noise_*.txt"))
            if not found:
                raise NoiseFileError(f"folder {path} holds no div_noise_*.txt file")
            paths.extend(found)
        else:
            paths.append(path)
    return paths


# ----------------------------------------------------------------------------
# Latch model
# ----------------------------------------------------------------------------

@dataclass
class Latch:
    """Slave latch of one divide-by-2 stage, as the time-variant model sees it."""
    i0: float
    rq: float
    cq: float
    swing: float
    frequency: np.ndarray
    hold_power: np.ndarray
    track_vdiff: np.ndarray
    track_power: np.ndarray

    @property
    def td(self):
        return self.rq * self.cq / 2

    def weight(self, tau):
        """Crossing shift per unit charge, times 2 I0, for a kick at tau."""
        tau = np.asarray(tau, dtype=float)
        inside = (tau >= -2 * self.td) & (tau <= self.td)
        return np.where(inside, 1 + tau / (self.rq * self.cq), 0.0)

    def power(self, tau):
        """Noise current density (A^2/Hz) at tau, 0 to td, after the clock edge."""
        vdiff = self.swing * max(0.0, 1 - tau / self.td)
        return np.array([np.interp(vdiff, self.track_vdiff, column) for column in self.track_power.T])


def fit_capacitance(frequency, impedance, resistance):
    """Shunt capacitance of a single-pole node from |Z| around its corner."""
    ratio = impedance / resistance
    usable = (ratio > 0.4) & (ratio < 0.95)
    if not np.any(usable):
        raise NoiseFileError("the impedance at q never rolls off inside the sweep, so no C_Q")
    capacitance = np.sqrt(ratio[usable] ** -2 - 1) / (2 * np.pi * frequency[usable] * resistance)
    return float(np.median(capacitance))


def build_latch(points):
    """Latch parameters and noise from a set of frozen operating points."""
    if not points:
        raise NoiseFileError("no noise files given")
    reference = points[0].frequency
    for point in points[1:]:
        if point.frequency.shape != reference.shape or not np.allclose(point.frequency, reference, rtol=1e-9):
            raise NoiseFileError(f"{point.source} has another frequency sweep than {points[0].source}")

    holds = [point for point in points if point.hold]
    tracks = sorted((point for point in points if not point.hold), key=lambda point: point.vdiff)
    if len(holds) != 1:
        raise NoiseFileError(f"need exactly one hold point, got {len(holds)}")
    if len(tracks) < 2:
        raise NoiseFileError(f"need at least two track points, got {len(tracks)}")

    # Track points span the transition
    track_vdiff = np.array([point.vdiff for point in tracks])
    swing = track_vdiff[-1]
    if swing <= 0 or track_vdiff[0] > 0.1 * swing or track_vdiff[0] < -0.1 * swing:
        raise NoiseFileError(f"track points must run from vd near 0 to the full swing, got "
                             f"{track_vdiff[0]:.4g} to {swing:.4g} V")
    # Either stored state serves, because the lumped density holds both sides
    if abs(abs(holds[0].vdiff) - swing) > 0.2 * swing:
        raise NoiseFileError(f"hold point sits at vd = {holds[0].vdiff:.4g} V, not at a stored "
                             f"state (+-{swing:.4g} V), so the latch was not holding")

    # Small-signal values at the settled state
    settled = tracks[-1]
    rq = float(settled.impedance[0])
    cq = fit_capacitance(settled.frequency, settled.impedance, rq)

    return Latch(
        i0=swing / rq,
        rq=rq,
        cq=cq,
        swing=swing,
        frequency=reference,
        hold_power=holds[0].density ** 2,
        track_vdiff=track_vdiff,
        track_power=np.array([point.density ** 2 for point in tracks]),
    )


# ----------------------------------------------------------------------------
# Sinc transfer
# ----------------------------------------------------------------------------

def frequency_grid(period, low, high, per_lobe=40):
    """Log below 1/period, then even steps fine enough for every sinc lobe."""
    knee = min(1 / period, high)
    below = np.geomspace(low, knee, 400)
    if high <= knee:
        return below
    above = np.arange(knee, high, 1 / (per_lobe * period))[1:]
    return np.concatenate([below, above, [high]])


def sinc_integral(period, low, high):
    """Integral of sinc^2(f T) over [low, high] in hertz, numerically."""
    grid = frequency_grid(period, low, high)
    return float(integrate.simpson(np.sinc(grid * period) ** 2, x=grid))


def stage_variance(latch, period, low=BAND_LOW, high=None, tau_steps=61):
    """Jitter power of one divide-by-2 stage (s^2).

    The transfer is (T / 2 I0) w(tau) sinc(f T), with the one-sided density
    of the lumped noise current, and is averaged over the period.
    """
    if high is None:
        high = latch.frequency[-1]
    if low < latch.frequency[0] or high > latch.frequency[-1]:
        raise NoiseFileError(f"band {low:.3g} to {high:.3g} Hz lies outside the noise sweep "
                             f"{latch.frequency[0]:.3g} to {latch.frequency[-1]:.3g} Hz")
    grid = frequency_grid(period, low, high)
    sinc_power = np.sinc(grid * period) ** 2
    log_grid = np.log(grid)
    log_frequency = np.log(latch.frequency)

    def band_integral(power):
        density = np.exp(np.interp(log_grid, log_frequency, np.log(power)))
        return integrate.simpson(sinc_power * density, x=grid)

    # Hold and track apart, because the noise steps at the clock edge
    hold_taus = np.linspace(-2 * latch.td, 0.0, tau_steps)
    hold = band_integral(latch.hold_power) * integrate.simpson(latch.weight(hold_taus) ** 2, x=hold_taus)

    track_taus = np.linspace(0.0, latch.td, tau_steps)
    inner = np.array([band_integral(latch.power(tau)) for tau in track_taus])
    track = integrate.simpson(latch.weight(track_taus) ** 2 * inner, x=track_taus)

    return float((period / (2 * latch.i0)) ** 2 * (hold + track) / period)


def closed_form_variance(density_two_sided, k_factor, td, i0):
    """Corrected closed form for white, time-invariant noise (s^2)."""
    return 9 * density_two_sided * k_factor * td / (8 * math.pi * i0 ** 2)


# ----------------------------------------------------------------------------
# Kick check
# ----------------------------------------------------------------------------

@dataclass
class KickCheck:
    """Squared kick sensitivity of the real divider against the model weight."""
    measured: float
    model: float
    kicks: int

    @property
    def ratio(self):
        return self.measured / self.model


def read_kick_set(folder):
    """Reference and kick transients written by div_noise.sp."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NoiseFileError(f"kick folder {folder} does not exist")
    reference_path = folder / "div_kick_ref.txt"
    kick_paths = sorted(folder.glob("div_kick_[0-9]*.txt"))
    if not reference_path.is_file() and not kick_paths:
        raise NoiseFileError(f"{folder} holds no kick set (div_kick_ref.txt and div_kick_NN.txt), "
                             f"which div_noise.sp writes beside the noise files")
    if not reference_path.is_file():
        raise NoiseFileError(f"kick files in {folder} but no div_kick_ref.txt")
    if len(kick_paths) < 3:
        raise NoiseFileError(f"{folder} holds {len(kick_paths)} kick files, fewer than 3")

    try:
        time, columns = read_wrdata(reference_path)
        reference = (time, columns["vf"])
        kicks = []
        for path in kick_paths:
            time, columns = read_wrdata(path)
            kicks.append((time, columns["vf"], float(columns["kick_at"][0]), float(columns["charge"][0])))
    except WaveError as error:
        raise NoiseFileError(str(error)) from error
    except (KeyError, IndexError, TypeError) as error:
        raise NoiseFileError(f"a kick file in {folder} lacks the column {error}") from error
    return reference, sorted(kicks, key=lambda kick: kick[2])


def kick_check(kick_set, latch):
    """Integral of (shift / charge)^2 over the kick time, at the edge the kicks move most."""
    (reference_time, reference_vf), kicks = kick_set
    reference_edges = crossings(reference_time, reference_vf, 0.0, "both")
    kick_times = np.array([kick[2] for kick in kicks])
    window = (reference_edges > kick_times[0]) & (reference_edges < kick_times[-1] + 100e-12)
    if not np.any(window):
        raise NoiseFileError("no output crossing of the reference run follows the kicks")

    best = None
    best_edge = None
    for edge in reference_edges[window]:
        sensitivity = []
        for time, vf, _, charge in kicks:
            edges = crossings(time, vf, 0.0, "both")
            if edges.size == 0:
                raise NoiseFileError("a kick run has no output crossing")
            nearest = edges[np.argmin(np.abs(edges - edge))]
            if abs(nearest - edge) > 20e-12:
                raise NoiseFileError(f"a kick moved the crossing at {edge * 1e9:.4f} ns by over 20 ps, "
                                     f"so the kick is too large")
            sensitivity.append(abs(nearest - edge) / charge)
        sensitivity = np.array(sensitivity)
        if best is None or sensitivity.max() > best.max():
            best = sensitivity
            best_edge = edge

    # A kick after the crossing cannot move it, so the sensitivity is cut at
    # the crossing, extended there along its last two points.
    before = kick_times < best_edge
    if np.count_nonzero(before) < 3:
        raise NoiseFileError("fewer than three kicks precede the output crossing")
    times = kick_times[before]
    values = best[before]
    slope = (values[-1] - values[-2]) / (times[-1] - times[-2])
    at_edge = max(0.0, values[-1] + slope * (best_edge - times[-1]))
    times = np.append(times, best_edge)
    values = np.append(values, at_edge)
    measured = integrate.trapezoid(values ** 2, times)

    # Tail before the first kick, decaying as the first two points do
    if 0 < values[0] < values[1]:
        decay = (times[1] - times[0]) / math.log(values[1] / values[0])
        measured += values[0] ** 2 * decay / 2

    model = 9 * latch.td / 4 / (2 * latch.i0) ** 2
    return KickCheck(float(measured), model, len(kicks))


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    """Charge-pump loop with F(s) = KF (s + z) / (s (s + p))."""
    n: float
    kp: float
    ko: float
    kf: float
    zero: float
    pole: float

    @classmethod
    def from_components(cls, kvco, icp, r, c1, c2, n):
        return cls(
            n=n,
            kp=icp / (2 * math.pi),
            ko=2 * math.pi * kvco,
            kf=1 / c2,
            zero=1 / (r * c1),
            pole=(c1 + c2) / (r * c1 * c2),
        )

    def transfer(self, frequency):
        """H(jf), with |H(0)| = N."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        filter_gain = self.kf * (s + self.zero) / (s * (s + self.pole))
        forward = self.kp * self.ko * filter_gain
        return self.n * forward / (self.n * s + forward)

    def bandwidth(self):
        return closed_loop_bandwidth(self.transfer, self.n, high=1e11)

    def power_integral(self, low, high):
        """Integral of |H(jf)|^2 over [low, high] in hertz."""
        corner = self.bandwidth()
        breaks = [f for f in (corner / 10, corner, 10 * corner) if low < f < high]
        value, _ = integrate.quad(lambda f: abs(self.transfer(f)) ** 2, low, high,
                                  points=breaks or None, limit=500)
        return value


def output_jitter(sigma, loop, noise_bandwidth, low=0.0, high=None):
    """Output jitter from divider jitter that is white up to noise_bandwidth.

    high defaults to noise_bandwidth, and the band is clipped to it.
    """
    high = noise_bandwidth if high is None else min(high, noise_bandwidth)
    fraction = loop.power_integral(low, high) / noise_bandwidth
    return sigma * math.sqrt(fraction) / loop.n


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

@dataclass
class Budget:
    latch: Latch
    stage_sigmas: list
    divider_sigma: float
    output_sigma: float
    bandwidth: float


def divider_budget(latch, loop, stages=2, ref_frequency=REF_FREQUENCY,
                   band_low=BAND_LOW, band_high=BAND_HIGH):
    """Jitter added by the CML stages, referred to the oscillator output.

    Stage k toggles at f_vco / 2^k. Each stage's jitter is drawn afresh at
    every feedback edge, so at the phase detector it is white up to half the
    reference frequency.
    """
    vco_frequency = loop.n * ref_frequency
    sigmas = [math.sqrt(stage_variance(latch, 2 ** stage / vco_frequency, low=band_low))
              for stage in range(1, stages + 1)]
    divider_sigma = math.sqrt(sum(sigma ** 2 for sigma in sigmas))
    output_sigma = output_jitter(divider_sigma, loop, ref_frequency / 2, band_low, band_high)
    return Budget(latch, sigmas, divider_sigma, output_sigma, loop.bandwidth())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hoarlo.divjitter",
        description="CML divide-by-4 jitter, 10 kHz to 50 MHz, referred to the oscillator output.")
    parser.add_argument("noise", nargs="+", metavar="NOISEFILE",
                        help="div_noise_*.txt files of one corner, or their folder, "
                             "which must also hold the kick set")
    parser.add_argument("--kvco", type=float, default=LOOP_DEFAULTS["kvco"], help="Hz/V")
    parser.add_argument("--icp", type=float, default=LOOP_DEFAULTS["icp"], help="A")
    parser.add_argument("--r", type=float, default=LOOP_DEFAULTS["r"], help="ohm")
    parser.add_argument("--c1", type=float, default=LOOP_DEFAULTS["c1"], help="F")
    parser.add_argument("--c2", type=float, default=LOOP_DEFAULTS["c2"], help="F")
    parser.add_argument("--n", type=int, default=LOOP_DEFAULTS["n"], help="feedback division")
    parser.add_argument("--fref", type=float, default=REF_FREQUENCY, help="Hz")
    parser.add_argument("--detail", action="store_true", help="also print the latch and stage values")
    options = parser.parse_args(argv)

    try:
        points = [read_noise_file(path) for path in expand_paths(options.noise)]
        latch = build_latch(points)
        loop = Loop.from_components(options.kvco, options.icp, options.r, options.c1,
                                    options.c2, options.n)
        budget = divider_budget(latch, loop, ref_frequency=options.fref)
        folders = {Path(point.source).parent for point in points}
        checks = [kick_check(read_kick_set(folder), latch) for folder in sorted(folders)]
    except (NoiseFileError, ValueError) as error:
        print(f"divjitter: error: {error}", file=sys.stderr)
        return 1

    if options.detail:
        print(f"latch      I0 {latch.i0 * 1e6:8.1f} uA   RQ {latch.rq:8.1f} ohm   "
              f"CQ {latch.cq * 1e15:6.1f} fF   td {latch.td * 1e12:6.2f} ps")
        for stage, sigma in enumerate(budget.stage_sigmas, start=1):
            print(f"stage {stage}    {sigma * 1e15:8.1f} fs rms at the stage")
        print(f"loop       bandwidth {budget.bandwidth / 1e6:6.3f} MHz   N {options.n}")
    print(f"div4_jitter_fs = {budget.output_sigma * 1e15:.4g}")
    for check in checks:
        print(f"div_kick_ratio = {check.ratio:.4g}")
        print(f"div4_jitter_kick_fs = {budget.output_sigma * math.sqrt(check.ratio) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
