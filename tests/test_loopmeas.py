# ============================================================================
# test_loopmeas.py   Loop phase error, settling and lock decision
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from hoarlo import loopmeas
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
    errors[80] = 30e-12
    result = loopmeas.lock_state(record_from(errors), STEP)
    assert result.settle == pytest.approx(61 * PERIOD, abs=1e-15)


def test_last_cycle_out_gives_no_settle_time():
    errors = stepped(0.0)
    errors[-1] = 400e-12
    result = loopmeas.lock_state(record_from(errors), STEP)
    assert result.settle is None
    assert not result.locked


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
def test_wobble_of_30_ps_is_not_locked(sign):
    wobble = sign * 40e-12 + 30e-12 * (-1.0) ** np.arange(40)
    result = loopmeas.lock_state(record_from(stepped(sign * 40e-12, tail=wobble)), STEP)
    assert result.mean == pytest.approx(sign * 40e-12, abs=1e-15)
    assert result.spread == pytest.approx(30e-12, abs=1e-15)
    assert not result.locked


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
    assert not loopmeas.lock_state(record, STEP).locked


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
