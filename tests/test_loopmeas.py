# ============================================================================
# test_loopmeas.py   Loop phase error, settling and lock decision
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from hoarlo import loopmeas
from hoarlo.bench import loop
from hoarlo.waves import WaveError

CASES = Path(__file__).parent / "cases" / "loop"

PERIOD = 10e-9
STEP = 200e-9


def reference(cycles=100):
    return np.arange(cycles) * PERIOD


def record_from(errors):
    ref = reference(len(errors))
    return loopmeas.phase_errors(ref, ref + np.asarray(errors), start=0.0)


def stepped(settled, tail=None, cycles=100):
    """Zero before the step, a decay after it, then the settled tail."""
    errors = np.zeros(cycles)
    decay = np.array([500, 300, 150, 60, 30, 20, 10]) * 1e-12
    first = int(STEP / PERIOD)
    errors[first:first + decay.size] = decay
    errors[first + decay.size:] = settled
    if tail is not None:
        errors[-tail.size:] = tail
    return errors


def write_clocks(path, ref_edges, fb_edges, stop):
    """Square clocks with 50 ps edges, as ngspice wrdata writes them."""
    def points(edges):
        corners = []
        for edge in edges:
            corners += [(edge - 25e-12, 0.0), (edge + 25e-12, 1.2),
                        (edge + PERIOD / 2 - 25e-12, 1.2), (edge + PERIOD / 2 + 25e-12, 0.0)]
        return np.array(corners)

    ref, fb = points(ref_edges), points(fb_edges)
    time = np.unique(np.concatenate([ref[:, 0], fb[:, 0], [0.0, stop]]))
    time = time[(time >= 0) & (time <= stop)]
    ref_values = np.interp(time, ref[:, 0], ref[:, 1], left=0.0, right=0.0)
    fb_values = np.interp(time, fb[:, 0], fb[:, 1], left=0.0, right=0.0)
    with open(path, "w") as handle:
        handle.write(" time v(ref_clk) v(fb_clk)\n")
        for row in zip(time, ref_values, fb_values):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Phase error and its sign
# ----------------------------------------------------------------------------

def test_lagging_feedback_gives_positive_error():
    ref = reference(50) + 1e-9
    record = loopmeas.phase_errors(ref, ref + 40e-12)
    assert record.errors == pytest.approx(np.full(50, 40e-12), abs=1e-15)
    assert not record.slipped.any()


def test_swapping_ref_and_fb_flips_the_sign():
    ref = reference(50) + 1e-9
    fb = ref + np.linspace(-300e-12, 200e-12, 50)
    forward = loopmeas.phase_errors(ref, fb)
    backward = loopmeas.phase_errors(fb, ref)
    assert backward.errors == pytest.approx(-forward.errors, abs=1e-15)
    assert forward.errors[0] == pytest.approx(-300e-12, abs=1e-15)


def test_start_drops_earlier_cycles():
    ref = reference(50)
    record = loopmeas.phase_errors(ref, ref + 10e-12, start=105e-9)
    assert record.ref_times[0] == pytest.approx(110e-9)
    assert record.errors.size == 39


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_known_sequence_settles_at_known_time():
    result = loopmeas.lock_state(record_from(stepped(0.0)), STEP)
    assert result.locked
    assert result.settle == pytest.approx(5 * PERIOD, abs=1e-15)
    assert result.mean == pytest.approx(0.0, abs=1e-15)


def test_settle_is_measured_from_the_step():
    result = loopmeas.lock_state(record_from(stepped(0.0)), STEP - 3 * PERIOD)
    assert result.settle == pytest.approx(8 * PERIOD, abs=1e-15)


def test_settle_follows_the_final_mean():
    result = loopmeas.lock_state(record_from(stepped(40e-12)), STEP)
    assert result.mean == pytest.approx(40e-12, abs=1e-15)
    assert result.settle == pytest.approx(7 * PERIOD, abs=1e-15)


def test_late_excursion_moves_settle_time():
    errors = stepped(0.0)
    errors[60] = 30e-12
    result = loopmeas.lock_state(record_from(errors), STEP)
    assert result.settle == pytest.approx(41 * PERIOD, abs=1e-15)
    assert result.locked


def test_last_cycle_out_gives_no_settle_time():
    errors = stepped(0.0)
    errors[-1] = 400e-12
    assert loopmeas.settle_time(record_from(errors), STEP) is None
    with pytest.raises(loopmeas.LoopError, match="still settling"):
        loopmeas.lock_state(record_from(errors), STEP)


# ----------------------------------------------------------------------------
# Runs too short for a verdict
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("late", [80, 90])
def test_settled_within_the_last_cycles_gives_no_verdict(late):
    errors = stepped(0.0)
    errors[late] = 30e-12
    assert loopmeas.settle_time(record_from(errors), STEP) == pytest.approx((late - 19) * PERIOD,
                                                                            abs=1e-15)
    with pytest.raises(loopmeas.LoopError, match="cycles before its end"):
        loopmeas.lock_state(record_from(errors), STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_still_moving_gives_no_verdict(sign):
    # 0.75 ps a cycle stays within the spread over 32 cycles, and still moves
    errors = stepped(0.0)
    errors[-40:] = sign * (60e-12 + 0.75e-12 * np.arange(40))
    errors[27:-40] = sign * 60e-12
    with pytest.raises(loopmeas.LoopError, match="still moving"):
        loopmeas.lock_state(record_from(errors), STEP)


@pytest.mark.parametrize("slope", [0.2e-12, -0.2e-12])
def test_drift_of_a_slow_tail_is_measured(slope):
    errors = stepped(0.0)
    errors[-32:] = 50e-12 + slope * np.arange(32)
    errors[27:-32] = 50e-12
    result = loopmeas.lock_state(record_from(errors), STEP)
    assert result.drift == pytest.approx(16 * slope, abs=1e-16)
    assert result.locked


def test_run_cut_just_after_settling_gives_no_verdict():
    errors = stepped(0.0)[:25 + 31]
    with pytest.raises(loopmeas.LoopError, match="cycles before its end"):
        loopmeas.lock_state(record_from(errors), STEP)
    assert loopmeas.lock_state(record_from(stepped(0.0)[:25 + 32]), STEP).locked


# ----------------------------------------------------------------------------
# Lock decision
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_offset_of_150_ps_is_not_locked(sign):
    result = loopmeas.lock_state(record_from(stepped(sign * 150e-12)), STEP)
    assert result.mean == pytest.approx(sign * 150e-12, abs=1e-15)
    assert result.spread == pytest.approx(0.0, abs=1e-15)
    assert not result.locked


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_of_80_ps_is_locked(sign):
    assert loopmeas.lock_state(record_from(stepped(sign * 80e-12)), STEP).locked


@pytest.mark.parametrize("sign", [1, -1])
def test_wobble_of_30_ps_gives_no_verdict(sign):
    wobble = sign * 40e-12 + 30e-12 * (-1.0) ** np.arange(40)
    with pytest.raises(loopmeas.LoopError, match="still settling"):
        loopmeas.lock_state(record_from(stepped(sign * 40e-12, tail=wobble)), STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_sided_excursion_sets_the_spread(sign):
    tail = np.full(40, 10e-12)
    tail[-10] += sign * 20e-12
    result = loopmeas.lock_state(record_from(stepped(10e-12, tail=tail)), STEP)
    assert result.mean == pytest.approx(10e-12 + sign * 20e-12 / 32, abs=1e-16)
    assert result.spread == pytest.approx(20e-12 * 31 / 32, abs=1e-16)
    assert result.locked


@pytest.mark.parametrize("sign", [1, -1])
def test_wobble_of_20_ps_is_locked(sign):
    wobble = sign * 40e-12 + 20e-12 * (-1.0) ** np.arange(40)
    assert loopmeas.lock_state(record_from(stepped(sign * 40e-12, tail=wobble)), STEP).locked


def test_missing_feedback_edge_is_a_slip():
    ref = reference(100)
    fb = np.delete(ref + 20e-12, 30)
    record = loopmeas.phase_errors(ref, fb)
    assert record.slipped[30]
    result = loopmeas.lock_state(record, STEP)
    assert result.slips >= 1
    assert not result.locked


def test_extra_feedback_edge_is_a_slip():
    ref = reference(100)
    fb = np.sort(np.append(ref - 20e-12, 305e-9))
    record = loopmeas.phase_errors(ref, fb)
    assert record.slipped.any()
    assert not loopmeas.lock_state(record, STEP).locked


def test_slow_feedback_slips_a_cycle():
    ref = reference(100)
    fb = np.arange(100) * PERIOD * 1.013
    record = loopmeas.phase_errors(ref, fb)
    assert np.count_nonzero(record.slipped) == 1
    with pytest.raises(loopmeas.LoopError):
        loopmeas.lock_state(record, STEP)


def test_garbled_edges_raise():
    ref = reference(50)
    with pytest.raises(loopmeas.LoopError, match="not finite"):
        loopmeas.phase_errors(np.where(np.arange(50) == 7, np.nan, ref), ref)
    with pytest.raises(loopmeas.LoopError, match="monotonically"):
        loopmeas.phase_errors(ref, ref[::-1])


def test_too_few_cycles_raise():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.lock_state(record_from(np.zeros(20)), 0.0)
    with pytest.raises(loopmeas.LoopError):
        loopmeas.phase_errors(reference(2), reference(2))


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_lock_from_waveform_file(tmp_path):
    ref = reference(100) + 5e-9
    errors = stepped(30e-12)
    path = tmp_path / "clocks.txt"
    write_clocks(path, ref, ref + errors, 1.01e-6)
    record, result = loopmeas.loop_lock(path, 0.6, STEP + 5e-9, start=0.0)
    assert record.errors == pytest.approx(errors, abs=1e-14)
    assert result.locked
    assert result.settle == pytest.approx(4 * PERIOD, abs=1e-14)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(WaveError):
        loopmeas.loop_lock(tmp_path / "absent.txt", 0.6, STEP, start=0.0)


def test_garbled_waveform_file_raises():
    with pytest.raises(WaveError):
        loopmeas.loop_lock(CASES / "garbled.txt", 0.6, STEP, start=0.0)


def test_waveform_without_feedback_raises():
    with pytest.raises(WaveError):
        loopmeas.loop_lock(CASES / "no_feedback.txt", 0.6, STEP, start=0.0)


@pytest.mark.parametrize("name", ["nan_value.txt", "time_backwards.txt"])
def test_waveform_with_bad_samples_raises(name):
    with pytest.raises(WaveError):
        loopmeas.loop_lock(CASES / name, 0.6, STEP, start=0.0)


# ----------------------------------------------------------------------------
# Short run: cycle count and correction sign
# ----------------------------------------------------------------------------

def test_cycle_count_of_divide_by_32():
    ring = np.arange(400) / 3.2e9 + 1e-12
    feedback = np.arange(1, 11) * 10e-9
    counts = loopmeas.cycle_counts(ring, feedback)
    assert counts.tolist() == [32] * 9


def test_cycle_count_sees_a_missing_ring_edge():
    ring = np.delete(np.arange(400) / 3.2e9 + 1e-12, 100)
    counts = loopmeas.cycle_counts(ring, np.arange(1, 11) * 10e-9)
    assert counts.min() == 31
    assert counts.max() == 32


def test_cycle_count_needs_spanning_edges():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.cycle_counts(np.arange(100) / 3.2e9 + 5e-9, np.arange(1, 11) * 10e-9)
    with pytest.raises(loopmeas.LoopError):
        loopmeas.cycle_counts(np.arange(400) / 3.2e9, [10e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_the_right_sign(sign):
    errors = sign * np.array([500, 450, 380, 300]) * 1e-12
    assert loopmeas.corrects(errors, sign * 0.02)
    assert not loopmeas.corrects(errors, -sign * 0.02)
    assert not loopmeas.corrects(errors[::-1], sign * 0.02)


def test_correction_follows_the_gain_sign():
    errors = np.array([-500, -400]) * 1e-12
    assert loopmeas.corrects(errors, -0.01)
    assert loopmeas.corrects(errors, 0.01, gain_sign=-1)


def test_correction_needs_an_error():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.corrects([0.0, 0.0], 0.01)
    with pytest.raises(loopmeas.LoopError):
        loopmeas.corrects([1e-10], 0.01)


def test_counts_must_all_be_the_divide_ratio():
    assert loopmeas.counts_ok([32] * 10)
    assert not loopmeas.counts_ok([32, 31, 32])
    assert not loopmeas.counts_ok([32, 32, 33])
    assert not loopmeas.counts_ok([16] * 10)
    with pytest.raises(loopmeas.LoopError):
        loopmeas.counts_ok([32] * 9, least=10)


def test_phase_counts_of_the_aid():
    phase = 5.2 + 32 * np.arange(34)
    assert loopmeas.phase_counts(phase).tolist() == [32] * 33
    short = phase.copy()
    short[10:] -= 1
    assert loopmeas.phase_counts(short).tolist().count(31) == 1
    assert not loopmeas.counts_ok(loopmeas.phase_counts(short))


def test_phase_counts_reject_garbled_phase():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.phase_counts([0.0, 32.0, 63.5])
    with pytest.raises(loopmeas.LoopError):
        loopmeas.phase_counts([0.0, np.nan, 64.0])
    with pytest.raises(loopmeas.LoopError):
        loopmeas.phase_counts([64.0, 32.0, 0.0])
    with pytest.raises(loopmeas.LoopError):
        loopmeas.phase_counts([3.0])


def test_correction_rejects_garbled_input():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.corrects([500e-12, np.nan], 0.01)
    with pytest.raises(loopmeas.LoopError):
        loopmeas.corrects([500e-12, 400e-12], np.nan)


# ----------------------------------------------------------------------------
# Start in lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [([10e-12, -30e-12], -30e-12), ([-30e-12, 10e-12], -30e-12),
                                           ([30e-12, -10e-12], 30e-12), ([-10e-12, 30e-12], 30e-12)])
def test_start_error_is_the_largest_before_the_step(errors, worst):
    padded = np.concatenate([errors, [500e-12, 400e-12, 300e-12]])
    record = record_from(padded)
    step_time = len(errors) * PERIOD - PERIOD / 4
    assert loopmeas.start_error(record, step_time) == pytest.approx(worst, abs=1e-16)


def test_start_error_needs_a_cycle_before_the_step():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.start_error(record_from(np.zeros(10)), -1e-9)


@pytest.mark.parametrize("error, started", [(24e-12, True), (-24e-12, True), (26e-12, False),
                                            (-26e-12, False), (1.11e-9, False), (-1.114e-9, False)])
def test_start_limit(error, started):
    assert loopmeas.started_in_lock(error) == started


def test_start_limit_rejects_nan():
    with pytest.raises(loopmeas.LoopError):
        loopmeas.started_in_lock(np.nan)


# ----------------------------------------------------------------------------
# Bench alignment
# ----------------------------------------------------------------------------

def probe_edges(fb_first, delays, first_pulse=0):
    """An inverting receiver: ref_clk rises after each falling host edge."""
    pads = loop.host_edges(loop.HOST_FIRST, loop.HOST_FIRST + (first_pulse + len(delays)) * PERIOD - 1e-12)
    pulses = np.arange(first_pulse, first_pulse + len(delays))
    fb = fb_first + np.arange(4) * PERIOD
    return loop.Probe(1.3, 3.2e9, fb, pads[pulses] + PERIOD / 2 + np.asarray(delays), pulses)


def test_alignment_puts_the_probe_edge_on_fb_clk():
    # the first host edge is 1.2 ns later than the rest, as the receiver makes it
    delays = [1558e-12, 372e-12, 340e-12, 330e-12]
    lock = probe_edges(4.0e-9, delays)
    aligned = loop.alignment(lock)
    index = aligned.index
    assert lock.ref_edges[index] <= aligned.fb_edge < lock.ref_edges[index] + PERIOD
    fb_edge = min(edge for edge in lock.fb_edges if edge >= max(loop.ALIGN_AFTER, lock.ref_edges[index]))
    assert aligned.fb_edge == pytest.approx(fb_edge)
    assert aligned.shift == pytest.approx(fb_edge - (loop.HOST_FIRST + (index + 0.5) * PERIOD + delays[index]))
    assert lock.ref_edges[aligned.index] + aligned.shift == pytest.approx(aligned.fb_edge)
    # clear of the cycle before on both clocks
    previous = max(fb_edge - PERIOD, lock.ref_edges[index - 1] + aligned.shift if index else 0.0)
    assert aligned.enable == pytest.approx((previous + fb_edge) / 2)
    assert previous + loop.ENABLE_GAP < aligned.enable < aligned.fb_edge - loop.ENABLE_GAP


def test_alignment_shift_is_under_a_period():
    for first in (0.6e-9, 1.0e-9, 5.0e-9, 9.9e-9):
        aligned = loop.alignment(probe_edges(first, [1558e-12, 372e-12, 340e-12, 330e-12]))
        assert aligned.fb_edge >= loop.ALIGN_AFTER
        assert 0 <= aligned.shift < PERIOD


def test_alignment_needs_late_edges():
    lock = probe_edges(4.0e-9, [256e-12, 259e-12])
    with pytest.raises(loop.BenchError):
        loop.alignment(loop.Probe(1.3, 3.2e9, lock.fb_edges[lock.fb_edges < loop.ALIGN_AFTER],
                                  lock.ref_edges, lock.ref_pulses))
    with pytest.raises(loop.BenchError):
        loop.alignment(loop.Probe(1.3, 3.2e9, lock.fb_edges, lock.ref_edges[:0], lock.ref_pulses[:0]))


def test_alignment_refuses_a_short_clear_time():
    lock = probe_edges(4.0e-9, [256e-12, 259e-12])
    fb = np.sort(np.append(lock.fb_edges, [7.5e-9, 9.0e-9]))
    with pytest.raises(loop.BenchError, match="clear"):
        loop.alignment(loop.Probe(1.3, 3.2e9, fb, lock.ref_edges, lock.ref_pulses))


def test_probe_from_a_state_aligns_late_enough_for_two_drift_windows():
    delays = [1558e-12, 372e-12, 340e-12, 330e-12]
    early = probe_edges(4.0e-9, delays)
    late = loop.Probe(early.vctrl, early.frequency, early.fb_edges, early.ref_edges,
                      early.ref_pulses, loop.SETTLED_STOP, loop.SETTLED_ALIGN)
    assert loop.alignment(early).fb_edge == pytest.approx(14.0e-9)
    assert loop.alignment(late).fb_edge == pytest.approx(24.0e-9)
    assert loop.alignment(probe_edges(2.0e-9, delays)).fb_edge == pytest.approx(12.0e-9)
    moved = probe_edges(2.0e-9, delays)
    moved.align_after = loop.SETTLED_ALIGN
    assert loop.alignment(moved).fb_edge == pytest.approx(22.0e-9)
    assert loop.SETTLED_ALIGN >= 2 * loop.DRIFT_WINDOW + loop.STATE_START
    assert loop.SETTLED_STOP > loop.SETTLED_ALIGN + PERIOD


@pytest.mark.parametrize("half", [0, 1])
@pytest.mark.parametrize("first_pulse", [0, 1])
def test_receiver_delays_from_either_host_edge(half, first_pulse):
    pads = loop.host_edges(loop.HOST_FIRST, 40e-9)
    delays = np.array([1558e-12, 372e-12, 340e-12, 330e-12])
    ref = (pads + half * PERIOD / 2 + delays)[first_pulse:]
    owner, found = loop.receiver_delays(pads, ref[ref < 40e-9], 40e-9, "probe")
    assert found == pytest.approx(delays[first_pulse:first_pulse + found.size], abs=1e-15)
    assert owner.tolist() == list(range(first_pulse, first_pulse + found.size))
    assert found.size >= 3 - first_pulse


def test_receiver_delays_reject_a_missing_or_extra_edge():
    pads = loop.host_edges(loop.HOST_FIRST, 40e-9)
    ref = pads + 350e-12
    with pytest.raises(loop.BenchError):
        loop.receiver_delays(pads, np.delete(ref, 1), 40e-9, "probe")
    with pytest.raises(loop.BenchError):
        loop.receiver_delays(pads, np.sort(np.append(ref, 12e-9)), 40e-9, "probe")
    with pytest.raises(loop.BenchError):
        loop.receiver_delays(pads, ref[2:], 40e-9, "probe")
    with pytest.raises(loop.BenchError):
        loop.receiver_delays(pads, np.array([]), 40e-9, "probe")


def test_alignment_steps_the_pulse_of_the_aligned_edge():
    aligned = loop.alignment(probe_edges(4.0e-9, [372e-12, 340e-12, 330e-12], first_pulse=1))
    assert aligned.pulse == aligned.index + 1


def test_host_step_moves_later_edges_only():
    edges = loop.host_edges(1e-9, 60e-9, step_index=3)
    assert np.diff(edges) == pytest.approx([PERIOD, PERIOD, PERIOD + loop.PHASE_STEP, PERIOD, PERIOD])
    assert edges[0] == pytest.approx(1e-9)
    with pytest.raises(loop.BenchError):
        loop.reference_pwl(loop.host_edges(0.0, 30e-9), 30e-9)


def pwl_points(text):
    values = np.array([float(word) for word in text.split()])
    return values[0::2], values[1::2]


def test_later_host_grid_is_the_same_waveform_delayed():
    edges = loop.host_edges(loop.HOST_FIRST, 60e-9)
    shift = 3.7e-9
    time, value = pwl_points(loop.reference_pwl(edges, 60e-9))
    later_time, later_value = pwl_points(loop.reference_pwl(edges + shift, 60e-9 + shift))
    assert value[0] == later_value[0] == pytest.approx(loop.REF_HIGH / 2)
    assert later_time[1:] == pytest.approx(time[1:] + shift, abs=1e-15)
    assert later_value[1:] == pytest.approx(value[1:])
    # the source rests at mid-swing until the first edge, which rises
    assert value[1] == pytest.approx(loop.REF_HIGH / 2)
    assert value[2] == pytest.approx(loop.REF_HIGH)
    assert time[2] - time[1] == pytest.approx(loop.REF_RISE)
