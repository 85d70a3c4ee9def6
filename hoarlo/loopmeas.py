# ============================================================================
# loopmeas.py   Phase error, settling and lock of the closed loop
# ============================================================================
"""Phase error of the feedback clock against the reference, cycle by cycle.

The phase error of a reference cycle is the rising edge of fb_clk nearest to
a rising edge of ref_clk, minus that ref_clk edge, so a lagging feedback
clock gives a positive error. A cycle is slipped when the feedback edge it
takes is not the one after the edge taken by the cycle before, or when no
feedback edge lies within half a reference period.
"""

from dataclasses import dataclass

import numpy as np

from hoarlo.waves import WaveError, crossings, read_wrdata

LOCK_CYCLES = 32
LOCK_SPREAD = 25e-12
LOCK_OFFSET = 100e-12


class LoopError(ValueError):
    """Edges too few or too irregular to judge the loop."""


@dataclass
class PhaseRecord:
    ref_times: np.ndarray
    errors: np.ndarray
    slipped: np.ndarray


@dataclass
class LockResult:
    locked: bool
    mean: float
    spread: float
    slips: int
    settle: float | None


# ----------------------------------------------------------------------------
# Phase error per reference cycle
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, start=0.0):
    """Pair each reference edge at or after start with its feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 3:
        raise LoopError(f"{ref_edges.size} reference edges, too few for a period")
    if fb_edges.size < 2:
        raise LoopError(f"{fb_edges.size} feedback edges, too few to pair")
    period = float(np.median(np.diff(ref_edges)))
    if period <= 0:
        raise LoopError("reference edges do not advance")

    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0:
        raise LoopError(f"no reference edge after {start:g} s")

    after = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    after = np.clip(after, 0, fb_edges.size - 1)
    take_after = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    index = np.where(take_after, after, before)
    errors = fb_edges[index] - ref_edges

    slipped = np.abs(errors) > period / 2
    slipped[1:] |= np.diff(index) != 1
    return PhaseRecord(ref_edges, errors, slipped)


# ----------------------------------------------------------------------------
# Settling and lock
# ----------------------------------------------------------------------------

def settle_time(record, step_time, cycles=LOCK_CYCLES, spread=LOCK_SPREAD):
    """Time from step_time until the error stays within spread of its final mean.

    The answer is the reference edge of the first cycle from which every
    later error is inside, less step_time, or None if the last cycle is out.
    """
    if record.errors.size < cycles:
        raise LoopError(f"{record.errors.size} cycles, {cycles} needed for a final mean")
    mean = record.errors[-cycles:].mean()
    after_step = record.ref_times >= step_time
    if not after_step.any():
        raise LoopError(f"no reference cycle after the step at {step_time:g} s")
    outside = np.nonzero(after_step & (np.abs(record.errors - mean) > spread))[0]
    if outside.size == 0:
        first = np.nonzero(after_step)[0][0]
    else:
        first = outside[-1] + 1
        if first >= record.errors.size:
            return None
    return float(record.ref_times[first] - step_time)


def lock_state(record, step_time, cycles=LOCK_CYCLES, spread=LOCK_SPREAD, offset=LOCK_OFFSET):
    """Judge lock over the last cycles, with no slip anywhere in the record."""
    if record.errors.size < cycles:
        raise LoopError(f"{record.errors.size} cycles, {cycles} needed to judge lock")
    window = record.errors[-cycles:]
    mean = float(window.mean())
    worst = float(np.max(np.abs(window - mean)))
    slips = int(np.count_nonzero(record.slipped))
    locked = worst <= spread and abs(mean) <= offset and slips == 0
    settle = settle_time(record, step_time, cycles, spread)
    return LockResult(locked, mean, worst, slips, settle)


# ----------------------------------------------------------------------------
# Short run on transistors
# ----------------------------------------------------------------------------

def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise LoopError(f"{slow_edges.size} slow edges, no interval to count")
    if fast_edges.size == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise LoopError("the fast edges do not span the slow intervals")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def corrects(errors, vctrl_change, gain_sign=1):
    """True if the loop pulls a phase error back towards zero.

    A positive error (fb_clk late) must raise vctrl for a positive oscillator
    gain, and the error must shrink in size over the record.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise LoopError("two or more cycles are needed to see a correction")
    if errors[0] == 0:
        raise LoopError("no initial phase error to correct")
    towards = np.sign(vctrl_change) * gain_sign == np.sign(errors[0])
    return bool(towards and abs(errors[-1]) < abs(errors[0]))


# ----------------------------------------------------------------------------
# From a waveform file
# ----------------------------------------------------------------------------

def loop_lock(path, level, step_time, start, ref="v(ref_clk)", fb="v(fb_clk)"):
    """Read ref and fb from a wrdata file and judge the loop."""
    time, columns = read_wrdata(path)
    if not isinstance(columns, dict):
        raise WaveError(f"waveform file {path} has no vector names")
    for name in (ref, fb):
        if name not in columns:
            raise WaveError(f"waveform file {path} has no vector {name}")
    ref_edges = crossings(time, columns[ref], level, "rise")
    fb_edges = crossings(time, columns[fb], level, "rise")
    record = phase_errors(ref_edges, fb_edges, start)
    return record, lock_state(record, step_time)
