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
LOCK_DRIFT  = 5e-12
START_LIMIT = 25e-12
DRIFT_LIMIT = 0.2e6
DIVIDE      = 32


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
    drift: float
    slips: int
    settle: float


# ----------------------------------------------------------------------------
# Phase error per reference cycle
# ----------------------------------------------------------------------------

def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise LoopError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise LoopError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise LoopError(f"{name} edges do not rise monotonically")
    return edges


def phase_errors(ref_edges, fb_edges, start=0.0):
    """Pair each reference edge at or after start with its feedback edge."""
    ref_edges = edge_array(ref_edges, "reference")
    fb_edges = edge_array(fb_edges, "feedback")
    if ref_edges.size < 3:
        raise LoopError(f"{ref_edges.size} reference edges, too few for a period")
    if fb_edges.size < 2:
        raise LoopError(f"{fb_edges.size} feedback edges, too few to pair")
    period = float(np.median(np.diff(ref_edges)))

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

def settle_index(record, step_time, cycles=LOCK_CYCLES, spread=LOCK_SPREAD):
    """First cycle after step_time from which every error stays within spread
    of the mean of the last cycles, or None if the last cycle is out."""
    if record.errors.size < cycles:
        raise LoopError(f"{record.errors.size} cycles, {cycles} needed for a final mean")
    mean = record.errors[-cycles:].mean()
    after_step = record.ref_times >= step_time
    if not after_step.any():
        raise LoopError(f"no reference cycle after the step at {step_time:g} s")
    outside = np.nonzero(after_step & (np.abs(record.errors - mean) > spread))[0]
    if outside.size == 0:
        return int(np.nonzero(after_step)[0][0])
    if outside[-1] + 1 >= record.errors.size:
        return None
    return int(outside[-1] + 1)


def settle_time(record, step_time, cycles=LOCK_CYCLES, spread=LOCK_SPREAD):
    """Time from step_time to the reference edge of the settling cycle, or None."""
    first = settle_index(record, step_time, cycles, spread)
    if first is None:
        return None
    return float(record.ref_times[first] - step_time)


def lock_state(record, step_time, cycles=LOCK_CYCLES, spread=LOCK_SPREAD, offset=LOCK_OFFSET,
               drift=LOCK_DRIFT):
    """Judge lock over the last cycles, with no slip anywhere in the record.

    A run that has not held its final phase for the last cycles after it
    settled, or whose error still moves across them, is too short for a
    verdict and raises LoopError.
    """
    if record.errors.size < cycles:
        raise LoopError(f"{record.errors.size} cycles, {cycles} needed to judge lock")
    first = settle_index(record, step_time, cycles, spread)
    if first is None:
        worst = abs(record.errors[-1] - record.errors[-cycles:].mean())
        raise LoopError(f"still settling at its end: the last cycle lies {worst * 1e12:.1f} ps "
                        f"from the mean of the last {cycles}")
    held = record.errors.size - first
    if held < cycles:
        raise LoopError(f"settled {held} cycles before its end, {cycles} needed for a verdict")

    window = record.errors[-cycles:]
    mean = float(window.mean())
    worst = float(np.max(np.abs(window - mean)))
    half = cycles // 2
    moving = float(window[half:].mean() - window[:half].mean())
    if abs(moving) > drift:
        raise LoopError(f"still moving at its end: the mean of its last {cycles - half} cycles "
                        f"differs by {moving * 1e12:.1f} ps from the {half} before")
    slips = int(np.count_nonzero(record.slipped))
    locked = worst <= spread and abs(mean) <= offset and slips == 0
    settle = float(record.ref_times[first] - step_time)
    return LockResult(locked, mean, worst, moving, slips, settle)


# ----------------------------------------------------------------------------
# Start, cycle count and correction
# ----------------------------------------------------------------------------

def start_error(record, step_time):
    """Largest phase error, by size and with its sign, of the cycles before the step."""
    before = record.errors[record.ref_times < step_time]
    if before.size == 0:
        raise LoopError(f"no reference cycle before the step at {step_time:g} s")
    return float(before[np.argmax(np.abs(before))])


def started_in_lock(error, limit=START_LIMIT):
    if not np.isfinite(error):
        raise LoopError("start error is not finite")
    return abs(error) <= limit


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast_edges = edge_array(fast_edges, "fast")
    slow_edges = edge_array(slow_edges, "slow")
    if slow_edges.size < 2:
        raise LoopError(f"{slow_edges.size} slow edges, no interval to count")
    if fast_edges.size == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise LoopError("the fast edges do not span the slow intervals")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def phase_counts(phase_at_edges):
    """Oscillator cycles between consecutive feedback edges from a phase in cycles."""
    phase = edge_array(phase_at_edges, "phase")
    if phase.size < 2:
        raise LoopError(f"{phase.size} feedback edges, no interval to count")
    steps = np.diff(phase)
    counts = np.rint(steps)
    if np.any(np.abs(steps - counts) > 0.25):
        raise LoopError("a feedback interval holds no whole number of oscillator cycles")
    return counts.astype(int)


def counts_ok(counts, divide=DIVIDE, least=1):
    counts = np.asarray(counts)
    if counts.size < least:
        raise LoopError(f"{counts.size} counted cycles, {least} needed")
    return bool(np.all(counts == divide))


def corrects(errors, vctrl_change, gain_sign=1):
    """True if the loop pulls a phase error back towards zero.

    A positive error (fb_clk late) must raise vctrl for a positive oscillator
    gain, and the error must shrink in size over the record.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise LoopError("two or more cycles are needed to see a correction")
    if not np.all(np.isfinite(errors)) or not np.isfinite(vctrl_change):
        raise LoopError("phase errors or control change not finite")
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


# ----------------------------------------------------------------------------
# Step response against another run
# ----------------------------------------------------------------------------

def step_response(record, step_time, cycles):
    """Phase error of the first cycles after step_time, less that of the last cycle before it."""
    before = record.errors[record.ref_times < step_time]
    after = record.errors[record.ref_times >= step_time]
    if before.size == 0:
        raise LoopError(f"no reference cycle before the step at {step_time:g} s")
    if after.size < cycles:
        raise LoopError(f"{after.size} cycles after the step, {cycles} needed")
    response = after[:cycles] - before[-1]
    if not np.all(np.isfinite(response)):
        raise LoopError("a phase error of the step response is not finite")
    return response


def response_difference(first, second, step):
    """Largest difference of two step responses cycle by cycle, in percent of the step.

    Returns the percentage and the cycle where it falls.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise LoopError(f"step responses of {first.shape} and {second.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise LoopError("a step response holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise LoopError(f"step of {step} s")
    gap = np.abs(first - second)
    worst = int(np.argmax(gap))
    return float(100 * gap[worst] / abs(step)), worst


# ----------------------------------------------------------------------------
# Ring frequency drift
# ----------------------------------------------------------------------------

def ring_drift(edges, end, window):
    """Ring frequency over the window before end, less that over the window before it."""
    edges = edge_array(edges, "ring")
    if not window > 0:
        raise LoopError(f"window of {window} s")
    if edges.size < 2 or edges[0] > end - 2 * window or edges[-1] < end:
        raise LoopError(f"the ring edges do not span the {2 * window * 1e9:.1f} ns before "
                        f"{end * 1e9:.3f} ns")
    cycles = np.interp([end - 2 * window, end - window, end], edges, np.arange(edges.size))
    early, late = np.diff(cycles) / window
    return float(late - early), float(late)


def ring_settled(drift, limit=DRIFT_LIMIT):
    """True when the ring's frequency moved by no more than limit between two windows."""
    if not np.isfinite(drift):
        raise LoopError("ring drift is not finite")
    return abs(drift) <= limit


def model_response(phase, cycles):
    """Step response from the model's (cycle, ref less fb) records, as feedback less reference.

    Cycle 0 is the first stepped reference edge, and cycle -1 the one before.
    """
    table = {}
    for cycle, value in phase:
        if cycle in table:
            raise LoopError(f"the model gives cycle {cycle} twice")
        table[int(cycle)] = float(value)
    wanted = range(-1, cycles)
    missing = [cycle for cycle in wanted if cycle not in table]
    if missing:
        raise LoopError(f"the model gives no phase for cycles {missing}")
    errors = -np.array([table[cycle] for cycle in wanted])
    if not np.all(np.isfinite(errors)):
        raise LoopError("a phase error of the model is not finite")
    return errors[1:] - errors[0]
