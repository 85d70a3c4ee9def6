# ============================================================================
# isf.py   Ring impulse sensitivity and phase noise
# ============================================================================
"""Impulse sensitivity of the ring from a kick set, and its phase noise.

The sensitivity h(x) is the phase shift per unit charge (rad/C) that a
differential kick at phase x of the cycle leaves, so it is Gamma(x) / q_max in
the terms of A General Theory of Phase Noise in Electrical Oscillators
(Hajimiri and Lee). Phase 0 is a rising zero crossing of the observed
differential output, and a positive shift is an advance.

Densities are one-sided, in A^2/Hz, and phase noise is single-sideband, L(f)
in 1/Hz.
"""

import math
from dataclasses import dataclass

import numpy as np


class KickError(ValueError):
    """A kick set that cannot give a sensitivity."""


# ----------------------------------------------------------------------------
# Kick set
# ----------------------------------------------------------------------------

def window_delays(reference_edges, kicked_edges, starts, stops, period):
    """Mean delay of the kicked run's crossings behind the reference's, one window each."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    if kicked_edges.size == 0:
        raise KickError("the kicked run has no crossings")
    delays = []
    for start, stop in zip(starts, stops):
        inside = reference_edges[(reference_edges > start) & (reference_edges < stop)]
        if inside.size < 2:
            raise KickError(f"fewer than two crossings between {start * 1e9:.4f} and "
                            f"{stop * 1e9:.4f} ns, so no delay there")
        nearest = kicked_edges[np.argmin(np.abs(kicked_edges[:, None] - inside[None, :]), axis=0)]
        offsets = nearest - inside
        if np.any(np.abs(offsets) > period / 4):
            raise KickError(f"a crossing between {start * 1e9:.4f} and {stop * 1e9:.4f} ns moved by "
                            f"over a quarter period, so the kicks are too large")
        delays.append(float(np.mean(offsets)))
    return np.array(delays)


def kick_shifts(reference_edges, kicked_edges, kick_times, period, settle, guard, first=None):
    """Phase shift (rad) that each kick leaves.

    The delay is averaged over the crossings from settle after a kick to
    guard before the next one, and the shift of a kick is the change of that
    delay across it. Kicks may come in any order of phase but must be in
    time order.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 3:
        raise KickError(f"{kick_times.size} kicks, fewer than 3")
    if np.any(np.diff(kick_times) <= settle + guard):
        raise KickError("kicks closer than the settling time and guard allow")
    if period <= 0:
        raise KickError(f"period {period:g} s is not positive")
    reference_edges = np.asarray(reference_edges, dtype=float)
    if first is None:
        first = reference_edges[0] if reference_edges.size else 0.0
    starts = np.concatenate([[first], kick_times + settle])
    stops = np.concatenate([kick_times - guard, [np.inf]])
    delays = window_delays(reference_edges, kicked_edges, starts, stops, period)
    return -2 * math.pi * np.diff(delays) / period


def kick_phases(kick_times, rising_edges, period):
    """Phase (0 to 2 pi) of each kick after the last rising crossing before it."""
    rising_edges = np.asarray(rising_edges, dtype=float)
    phases = []
    for time in np.asarray(kick_times, dtype=float):
        before = rising_edges[rising_edges <= time]
        if before.size == 0:
            raise KickError(f"no rising crossing before the kick at {time * 1e9:.4f} ns")
        phases.append(2 * math.pi * ((time - before[-1]) / period % 1.0))
    return np.array(phases)


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

@dataclass
class Sensitivity:
    """Fourier series h(x) = a0 + sum(a_k cos kx + b_k sin kx)."""
    a0: float
    cosines: np.ndarray
    sines: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.a0)
        for order, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(order * phase) + b * np.sin(order * phase)
        return value

    @property
    def dc(self):
        return self.a0

    @property
    def rms(self):
        return math.sqrt(self.a0 ** 2 + 0.5 * float(np.sum(self.cosines ** 2 + self.sines ** 2)))


def fit_sensitivity(phases, values, harmonics=4):
    """Least-squares Fourier fit of h to kicks at the given phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise KickError("phases and values must be 1-D arrays of one length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise KickError("a kick phase or shift is not finite")
    if phases.size < 2 * harmonics + 1:
        raise KickError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise KickError("the kick phases do not spread over the cycle")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return Sensitivity(float(solution[0]), solution[1::2].copy(), solution[2::2].copy())


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def phase_noise(offset, gamma, density, q_max):
    """L(f) of a stationary noise current: Gamma^2 S / (2 q_max^2 (2 pi f)^2).

    gamma is Gamma_rms for white noise of density S, and Gamma_dc for flicker
    noise, with S its density at the offset.
    """
    offset = np.asarray(offset, dtype=float)
    return gamma ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def white_weight(sensitivity, density):
    """Mean of h^2 S over points spread evenly over the cycle (A^2 rad^2 / C^2 Hz)."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    density = np.asarray(density, dtype=float)
    if sensitivity.shape != density.shape[:1]:
        raise KickError("one density a frozen point is needed")
    return float(np.mean(sensitivity ** 2 * density))


def flicker_weight(sensitivity, coefficients):
    """Sum over devices of (mean of h sqrt(K))^2, with K the flicker coefficient (A^2).

    coefficients holds one row a frozen point and one column a device. Each
    device's flicker noise is one slow process whose size follows its bias
    over the cycle, so it is summed coherently over the cycle and in power
    over the devices.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 2 or coefficients.shape[0] != sensitivity.size:
        raise KickError("one row of flicker coefficients a frozen point is needed")
    if np.any(coefficients < 0):
        raise KickError("a flicker coefficient is negative")
    coherent = np.mean(sensitivity[:, None] * np.sqrt(coefficients), axis=0)
    return float(np.sum(coherent ** 2))


def ring_phase_noise(offset, white, flicker):
    """L(f) of the free-running ring from the two weights of white_weight and flicker_weight."""
    offset = np.asarray(offset, dtype=float)
    return phase_noise(offset, 1.0, white + flicker / offset, 1.0)


def frequency_noise(offset, density):
    """L(f) of a frequency noise of one-sided density (Hz^2/Hz): S_f / (2 f^2)."""
    offset = np.asarray(offset, dtype=float)
    return 0.5 * np.asarray(density, dtype=float) / offset ** 2
