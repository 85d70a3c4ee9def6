# ============================================================================
# test_spur.py   Reference spur from control-voltage ripple
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from hoarlo import spur
from hoarlo.waves import WaveError

CASES = Path(__file__).parent / "cases" / "spur"

F_REF = 100e6
KVCO = 250e6
PERIODS = 16


def ripple(amplitude, slope, count=40000, seed=3):
    """A sine at F_REF on a ramp, sampled at uneven times as ngspice does."""
    rng = np.random.default_rng(seed)
    span = 20 / F_REF
    time = np.concatenate(([0.0], np.sort(rng.uniform(0.0, span, count)), [span]))
    values = 1.25 + slope * time + amplitude * np.sin(2 * math.pi * F_REF * time + 0.7)
    return time, values


def expected_dbc(amplitude):
    return 20 * math.log10(KVCO * amplitude / (2 * F_REF))


def measured_dbc(time, values):
    return spur.spur_dbc(spur.ripple_amplitude(time, values, F_REF, PERIODS), KVCO, F_REF)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_sine_on_ramp_gives_known_spur():
    time, values = ripple(1e-3, 2e4)
    assert measured_dbc(time, values) == pytest.approx(expected_dbc(1e-3), abs=0.5)
    assert expected_dbc(1e-3) == pytest.approx(-58.06, abs=0.01)


def test_sideband_formula_at_minus_40_dbc():
    # beta / 2 = Kvco A1 / (2 f_ref) = 0.01 for 8 mV at 250 MHz/V
    assert spur.spur_dbc(8e-3, KVCO, F_REF) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("small, large", [(0.5e-3, 1e-3), (2e-3, 4e-3)])
def test_double_amplitude_moves_six_db(small, large):
    low = measured_dbc(*ripple(small, 2e4))
    high = measured_dbc(*ripple(large, 2e4))
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_gain_and_reference_enter_the_right_way():
    base = spur.spur_dbc(1e-3, KVCO, F_REF)
    assert spur.spur_dbc(1e-3, 2 * KVCO, F_REF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(1e-3, KVCO, 2 * F_REF) - base == pytest.approx(-6.02, abs=0.01)


def test_drift_of_either_sign_gives_the_same_spur():
    rising = measured_dbc(*ripple(1e-3, 3e4))
    falling = measured_dbc(*ripple(1e-3, -8e4))
    flat = measured_dbc(*ripple(1e-3, 0.0))
    assert rising == pytest.approx(flat, abs=0.05)
    assert falling == pytest.approx(flat, abs=0.05)


def test_drift_alone_is_not_ripple():
    # A ramp with no ripple must come out far below any spur of interest.
    time, values = ripple(0.0, 5e4)
    assert spur.ripple_amplitude(time, values, F_REF, PERIODS) < 1e-9


def test_pulse_train_fundamental_on_a_ramp():
    time = np.linspace(0.0, 20 / F_REF, 200001)
    width = 1e-9
    height = 2e-3
    phase = np.mod(time * F_REF, 1.0)
    values = 1.0 - 4e4 * time + height * (phase < width * F_REF)
    expected = 2 * height / math.pi * math.sin(math.pi * width * F_REF)
    amplitude = spur.ripple_amplitude(time, values, F_REF, PERIODS)
    assert amplitude == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("phase", [0.4, -2.0])
def test_phasor_keeps_the_phase(phase):
    time = np.linspace(0.0, 20 / F_REF, 100001)
    values = 1.25 + 3e4 * time + 1e-3 * np.cos(2 * math.pi * F_REF * time + phase)
    phasor = spur.ripple_phasor(time, values, F_REF, PERIODS)
    assert abs(phasor) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_second_harmonic_is_not_counted():
    time = np.linspace(0.0, 20 / F_REF, 100001)
    values = 1.25 + 1e-3 * np.sin(4 * math.pi * F_REF * time)
    assert spur.ripple_amplitude(time, values, F_REF, PERIODS) < 1e-7


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_wrdata(path, time, values):
    with open(path, "w") as handle:
        handle.write(" time            v(vctrl)\n")
        for t, v in zip(time, values):
            handle.write(f" {t:.12e}  {v:.12e}\n")


def test_file_gives_the_same_spur(tmp_path):
    time, values = ripple(1e-3, -2e4, count=8000)
    path = tmp_path / "vctrl.txt"
    write_wrdata(path, time, values)
    from_file = spur.spur_from_file(path, "v(vctrl)", F_REF, KVCO, PERIODS)
    assert from_file == pytest.approx(expected_dbc(1e-3), abs=0.5)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "truncated.txt"])
def test_bad_files_raise(name):
    with pytest.raises(WaveError):
        spur.spur_from_file(CASES / name, "v(vctrl)", F_REF, KVCO, PERIODS)


def test_missing_vector_raises(tmp_path):
    time, values = ripple(1e-3, 0.0, count=2000)
    path = tmp_path / "vctrl.txt"
    write_wrdata(path, time, values)
    with pytest.raises(WaveError):
        spur.spur_from_file(path, "v(c1top)", F_REF, KVCO, PERIODS)


def test_short_record_raises():
    time, values = ripple(1e-3, 0.0)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, values, F_REF, 40)


@pytest.mark.parametrize("amplitude, kvco", [(0.0, KVCO), (1e-3, 0.0), (float("nan"), KVCO)])
def test_no_spur_from_nothing(amplitude, kvco):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(amplitude, kvco, F_REF)


# ----------------------------------------------------------------------------
# Lock deck tried again where its operating point lost vctrl
# ----------------------------------------------------------------------------
def lock_runs(monkeypatch, held_with):
    """Stand-in lock runs that hold vctrl only with the given gmin values."""
    from hoarlo.bench import ngspice, spur as spur_bench
    tried = []

    def lock_run(setup, name, code, vctrl, offset, gmin=None):
        tried.append((name, gmin))
        if gmin not in held_with:
            raise ngspice.HoldError(f"{name}: v(vctrl) not held")
        return complex(vctrl, 0), offset

    monkeypatch.setattr(spur_bench, "lock_run", lock_run)
    return spur_bench, tried


def test_held_lock_run_keeps_the_first_hold(monkeypatch):
    spur_bench, tried = lock_runs(monkeypatch, {None, 1e-11})
    assert spur_bench.held_lock_run(None, "lock0", 15, 1.3238, 2e-12) == (complex(1.3238, 0), 2e-12)
    assert tried == [("lock0", None)]


def test_held_lock_run_tries_the_larger_gmin(monkeypatch):
    spur_bench, tried = lock_runs(monkeypatch, {1e-11})
    phasor, _ = spur_bench.held_lock_run(None, "lock1", 15, 1.3238, 0.0)
    assert phasor.real == pytest.approx(1.3238)
    assert tried == [("lock1", None), ("lock1_gmin1", 1e-11)]


def test_held_lock_run_fails_when_no_try_holds(monkeypatch):
    from hoarlo.bench.ngspice import BenchError
    spur_bench, tried = lock_runs(monkeypatch, set())
    with pytest.raises(BenchError, match="not held"):
        spur_bench.held_lock_run(None, "lock2", 15, 1.3238, 0.0)
    assert len(tried) == 2


def test_other_failures_are_not_tried_again(monkeypatch):
    from hoarlo.bench import ngspice, spur as spur_bench
    calls = []

    def lock_run(setup, name, code, vctrl, offset, gmin=None):
        calls.append(name)
        raise ngspice.BenchError(f"{name} stopped at 80.0 ns of 165.0 ns")

    monkeypatch.setattr(spur_bench, "lock_run", lock_run)
    with pytest.raises(ngspice.BenchError, match="stopped"):
        spur_bench.held_lock_run(None, "lock0", 15, 1.3238, 0.0)
    assert calls == ["lock0"]


def test_lock_deck_sets_gmin_only_when_asked():
    from hoarlo.bench import ngspice, spur as spur_bench
    setup = ngspice.Setup("slow", 1.14, 2.375, Path("header.spice"), Path("cells.spice"), Path("."))
    plain = [line for line in spur_bench.lock_deck(setup, "lock0", 15, 1.3238, 0.0) if line.startswith(".option")]
    raised = [line for line in spur_bench.lock_deck(setup, "lock0", 15, 1.3238, 0.0, 1e-11)
              if line.startswith(".option")]
    assert plain == [".option method=trap rshunt=1e12"]
    assert raised == [".option method=trap rshunt=1e12 gmin=1e-11"]


# ----------------------------------------------------------------------------
# Phase runs, a deck already run is not run again
# ----------------------------------------------------------------------------
def phase_runs(monkeypatch, drifts):
    """Stand-in lock runs giving drifts (uV a cycle) and ripples (uV) in call order."""
    from hoarlo.bench import ngspice, spur as spur_bench
    setup = ngspice.Setup("typical", 1.2, 2.5, Path("header.spice"), Path("cells.spice"), Path("."))
    offsets = []

    def held_lock_run(setup, name, code, vctrl, offset):
        drift, ripple = drifts[len(offsets)]
        offsets.append(offset)
        return complex(ripple * 1e-6, 0), drift * 1e-6 * F_REF

    monkeypatch.setattr(spur_bench, "held_lock_run", held_lock_run)
    return spur_bench, setup, offsets


def test_repeated_deck_is_taken_again(monkeypatch):
    # typical lock decks, where the third offset made the drift worse
    drifts = [(21.373, 367.67), (-17.686, 363.17), (-22.488, 385.48)]
    spur_bench, setup, offsets = phase_runs(monkeypatch, drifts)
    amplitude, offset, slope, runs = spur_bench.locked_ripple(setup, 15, 1.219)
    assert runs == 4
    assert len(offsets) == 3
    assert len(set(offsets)) == 3

    first = -21.373e-6 * (spur_bench.C1 + spur_bench.C2) / (15 * spur_bench.ICP_STEP)
    assert offsets[1] == pytest.approx(first, rel=1e-12)
    assert offsets[1] == pytest.approx(-11.46e-12, abs=0.01e-12)
    weight = 17.686 / (17.686 + 21.373)
    assert offset == pytest.approx(first * (1 - weight), rel=1e-9)
    assert offset == pytest.approx(-6.27e-12, abs=0.01e-12)
    assert amplitude == pytest.approx((363.17 + weight * (367.67 - 363.17)) * 1e-6, rel=1e-9)
    assert slope / F_REF == pytest.approx(-17.686e-6, rel=1e-12)


def test_distinct_decks_are_all_run(monkeypatch):
    # fast lock decks, four different offsets
    drifts = [(8.476, 408.35), (41.473, 430.07), (48.172, 461.06), (-67.539, 504.15)]
    spur_bench, setup, offsets = phase_runs(monkeypatch, drifts)
    amplitude, offset, slope, runs = spur_bench.locked_ripple(setup, 16, 1.2468)
    assert runs == 4
    assert len(offsets) == 4
    assert len(set(offsets)) == 4
    weight = 67.539 / (8.476 + 67.539)
    assert offset == pytest.approx(offsets[3] * (1 - weight), rel=1e-9)
    assert amplitude == pytest.approx((504.15 + weight * (408.35 - 504.15)) * 1e-6, rel=1e-9)
    assert slope / F_REF == pytest.approx(8.476e-6, rel=1e-12)
