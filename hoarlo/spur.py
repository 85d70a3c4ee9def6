# ============================================================================
# spur.py   Reference spur from control-voltage ripple
# ============================================================================
"""Reference spur of the oscillator from the ripple on vctrl.

The drift is fitted to the mean of each whole reference period, which a
periodic ripple does not bias. A least-squares line through the samples
would take part of the ripple with it.
"""

import math

import numpy as np

from hoarlo.waves import WaveError, read_wrdata


class SpurError(ValueError):
    """A ripple record from which no spur can be computed."""


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpurError("time and values must be 1-D arrays of one length")
    if time.size < 4:
        raise SpurError("a ripple record needs at least four samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("the ripple record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise monotonically")
    return time, values


def _segment(time, values, start, stop):
    """Samples of the piecewise-linear record from start to stop, ends included."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def _integral(t, v):
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def _integral_phasor(t, v, omega):
    """Exact integral of v(t) exp(-j omega t) for v linear between samples."""
    dt = np.diff(t)
    slope = np.diff(v) / dt
    e0 = np.exp(-1j * omega * t[:-1])
    e1 = np.exp(-1j * omega * t[1:])
    # integral of (a + b (t - t0)) exp(-j w t) over one interval
    first = (v[:-1] * e0 - v[1:] * e1) / (1j * omega)
    second = slope * (e1 - e0) / (omega ** 2)
    return complex(np.sum(first + second))


def drift_slope(time, values, f_ref, periods):
    """Linear drift (V/s) over the last whole periods, from each period's mean."""
    time, values = _check_record(time, values)
    period = 1.0 / f_ref
    stop = time[-1]
    centres = []
    means = []
    for index in range(periods):
        end = stop - index * period
        begin = end - period
        t, v = _segment(time, values, begin, end)
        centres.append(0.5 * (begin + end))
        means.append(_integral(t, v) / period)
    slope, _ = np.polyfit(np.array(centres), np.array(means), 1)
    return float(slope)


def ripple_phasor(time, values, f_ref, periods):
    """Complex amplitude (V) of the ripple at f_ref over the last whole periods.

    The phase is that of exp(j 2 pi f_ref t) on the record's own time axis, so
    runs with the same reference edges can be compared. The drift is removed
    first, so a ramp on the record does not leak into the result.
    """
    time, values = _check_record(time, values)
    if not f_ref > 0:
        raise SpurError(f"the reference frequency must be positive, not {f_ref}")
    periods = int(periods)
    if periods < 2:
        raise SpurError("at least two reference periods are needed")
    period = 1.0 / f_ref
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise SpurError(
            f"the record spans {(time[-1] - time[0]) * f_ref:.2f} reference periods, "
            f"{periods} are needed")

    slope = drift_slope(time, values, f_ref, periods)
    t, v = _segment(time, values, start, time[-1])
    v = v - slope * (t - t[0])
    omega = 2.0 * math.pi * f_ref
    return 2.0 * _integral_phasor(t, v, omega) / (periods * period)


def ripple_amplitude(time, values, f_ref, periods):
    """Peak amplitude (V) of the ripple at f_ref over the last whole periods."""
    return abs(ripple_phasor(time, values, f_ref, periods))


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def spur_dbc(amplitude, kvco, f_ref):
    """Narrowband-FM sideband (dBc) of a ripple amplitude (V) and a gain (Hz/V)."""
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise SpurError(f"the ripple amplitude must be positive and finite, not {amplitude}")
    if not (kvco > 0 and math.isfinite(kvco)):
        raise SpurError(f"the oscillator gain must be positive and finite, not {kvco}")
    if not f_ref > 0:
        raise SpurError(f"the reference frequency must be positive, not {f_ref}")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * f_ref))


def spur_from_file(path, column, f_ref, kvco, periods):
    """Spur (dBc) from a wrdata file holding vctrl under the given name."""
    time, columns = read_wrdata(path)
    if not isinstance(columns, dict):
        raise WaveError(f"waveform file {path} has no vector names")
    if column not in columns:
        raise WaveError(f"waveform file {path} has no vector {column}")
    amplitude = ripple_amplitude(time, columns[column], f_ref, periods)
    return spur_dbc(amplitude, kvco, f_ref)
