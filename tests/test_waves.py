# ============================================================================
# test_waves.py   Waveform reader and crossing finder
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from hoarlo import waves

CASES = Path(__file__).parent / "cases" / "waves"


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_sine_rising_crossings_at_known_times():
    time = np.linspace(0, 5e-9, 5001)
    values = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rises = waves.crossings(time, values, 0.0, "rise")
    expected = (0.3 / (2 * np.pi) + np.arange(5)) * 1e-9
    assert rises == pytest.approx(expected, abs=1e-14)


def test_falling_edges_are_half_a_period_after_rising():
    time = np.linspace(0, 4e-9, 4001)
    values = np.sin(2 * np.pi * 1e9 * time)
    rises = waves.crossings(time, values, 0.0, "rise")
    falls = waves.crossings(time, values, 0.0, "fall")
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-14)
    assert waves.crossings(time, -values, 0.0, "rise") == pytest.approx(falls)
    assert rises[2] - falls[1] == pytest.approx(0.5e-9, abs=1e-14)


def test_level_is_honoured():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 2.0])
    assert waves.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, values, 1.5, "rise") == pytest.approx([1.5])
    assert waves.crossings(time, values, 1.5, "fall").size == 0


def test_mean_period():
    assert waves.mean_period([1.0, 3.0, 5.0, 7.0]) == pytest.approx(2.0)
    with pytest.raises(waves.WaveError):
        waves.mean_period([1.0])


def test_bad_edge_name():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_named_and_paired_layouts_agree():
    time_named, named = waves.read_wrdata(CASES / "rc_named.txt")
    time_pairs, pairs = waves.read_wrdata(CASES / "rc_pairs.txt", names=["v(a)", "v(b)"])
    assert np.array_equal(time_named, time_pairs)
    assert np.array_equal(named["v(b)"], pairs["v(b)"])
    period = waves.mean_period(waves.crossings(time_named, named["v(a)"], 0.0, "rise"))
    assert period == pytest.approx(1e-9, rel=1e-3)


def test_differential_order_matters():
    _, columns = waves.read_wrdata(CASES / "rc_named.txt")
    forward = waves.differential(columns, "v(a)", "v(b)")
    assert np.array_equal(waves.differential(columns, "v(b)", "v(a)"), -forward)
    with pytest.raises(waves.WaveError):
        waves.differential(columns, "v(a)", "v(c)")


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_files_raise(name):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / name)
