# ============================================================================
# waves.py   Waveform reading and threshold crossings
# ============================================================================
"""Reads ngspice wrdata files and finds threshold crossings.

Both wrdata layouts are read: with ``set wr_singlescale`` and ``set
wr_vecnames`` (one time column and a header of names), and the default one,
where every vector brings its own copy of the time column.
"""

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Return (time, columns) from an ngspice wrdata file.

    columns is a dict by vector name when the file has a header, or when
    names are given for a file without one; otherwise a 2-D array with one
    column a vector.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read waveform file {path}: {error.strerror}") from error
    if not lines:
        raise WaveError(f"waveform file {path} is empty")

    header = None
    if not _is_number(lines[0][0]):
        header = lines.pop(0)
        if not lines:
            raise WaveError(f"waveform file {path} has a header and no data")

    width = len(lines[0])
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise WaveError(f"waveform file {path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != width or width < 2:
        raise WaveError(f"waveform file {path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"waveform file {path} holds a value that is not finite")

    time = data[:, 0]
    if header is not None:
        if len(header) != width:
            raise WaveError(f"waveform file {path}: {len(header)} names for {width} columns")
        values = data[:, 1:]
        keys = header[1:]
    elif width % 2 == 0 and width > 2 and np.array_equal(data[:, 0::2], np.repeat(time[:, None], width // 2, axis=1)):
        values = data[:, 1::2]
        keys = names
    else:
        values = data[:, 1:]
        keys = names

    if np.any(np.diff(time) <= 0):
        raise WaveError(f"waveform file {path}: time does not rise monotonically")

    if keys is None:
        return time, values
    if len(keys) != values.shape[1]:
        raise WaveError(f"waveform file {path}: {len(keys)} names for {values.shape[1]} vectors")
    return time, {key: values[:, index] for index, key in enumerate(keys)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, by linear interpolation.

    edge is "rise", "fall" or "both". A sample exactly on the level counts
    once, at the side where the signal leaves it.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.shape != values.shape or time.ndim != 1:
        raise WaveError("time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise WaveError("a waveform needs at least two samples")

    above = values > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]

    v0 = values[change]
    v1 = values[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    fraction = np.where(v1 != v0, -v0 / np.where(v1 != v0, v1 - v0, 1.0), 0.0)
    return t0 + fraction * (t1 - t0)


def differential(columns, positive, negative):
    """The difference of two named columns."""
    try:
        return columns[positive] - columns[negative]
    except KeyError as error:
        raise WaveError(f"waveform has no vector {error.args[0]}") from error


def mean_period(edge_times):
    """Mean spacing of a run of edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise WaveError("fewer than two edges, so no period")
    return (edge_times[-1] - edge_times[0]) / (edge_times.size - 1)

