# ============================================================================
# test_model_timing.py   Preset, bias ready and ring settling of the model bench
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from hoarlo import modelfit
from hoarlo.bench import model
from hoarlo.bench.ngspice import BenchError, Setup
from hoarlo.modelfit import ModelFitError

MID = 1.2373


# ----------------------------------------------------------------------------
# Preset steps
# ----------------------------------------------------------------------------

def preset_waves(tau_low=60e-9, tau_high=90e-9, lag=0.0, vbg=1.2):
    """The preset deck's three steps as exponentials, c1top lagging vctrl by lag."""
    time = np.arange(0, model.PRESET_EDGE + 3 * model.PRESET_WINDOW, 1e-9)
    edges = [model.PRESET_EDGE + k * model.PRESET_WINDOW for k in range(3)]

    def plate(delay):
        values = np.full(time.shape, 0.8961)
        level, taus = 0.8961, (tau_low, 30e-9, tau_high)
        for edge, target, tau in zip(edges, (MID, 1.5790, MID), taus):
            after = time >= edge
            start = values[np.searchsorted(time, edge) - 1] if edge > time[0] else level
            values[after] = target + (start - target) * np.exp(-np.maximum(time[after] - edge - delay, 0) / tau)
        return values

    return time, {"v(vctrl)": plate(0.0), "v(c1top)": plate(lag), "v(vbg)": np.full(time.shape, vbg)}


def test_preset_time_constants_known_answer():
    found = model.preset_time_constants(*preset_waves(), MID)
    assert found["low"] == pytest.approx(60e-9, rel=0.01)
    assert found["high"] == pytest.approx(90e-9, rel=0.01)
    assert 60e-9 < found["both"] < 90e-9
    # C1's top plate 22 reference cycles after the 1.60 V tap
    assert found["left"] == pytest.approx((1.5790 - MID) * math.exp(-220e-9 / 90e-9), rel=0.01)


def test_preset_time_constants_either_order():
    swapped = model.preset_time_constants(*preset_waves(90e-9, 60e-9), MID)
    assert swapped["low"] == pytest.approx(90e-9, rel=0.01)
    assert swapped["high"] == pytest.approx(60e-9, rel=0.01)


def test_preset_lag_lengthens_the_fit():
    found = model.preset_time_constants(*preset_waves(60e-9, 60e-9, lag=20e-9), MID)
    assert 62e-9 < found["both"] < 90e-9


@pytest.mark.parametrize("fault", ["no_c1top", "nan", "unsettled", "no_step", "no_bias"])
def test_preset_time_constants_refuse(fault):
    time, columns = preset_waves()
    final = MID
    if fault == "no_c1top":
        del columns["v(c1top)"]
    elif fault == "nan":
        columns["v(vctrl)"][700] = float("nan")
    elif fault == "unsettled":
        time, columns = preset_waves(60e-9, 200e-9)
    elif fault == "no_step":
        final = 0.8961
    elif fault == "no_bias":
        time, columns = preset_waves(vbg=0.3)
    with pytest.raises(BenchError):
        model.preset_time_constants(time, columns, final)


# ----------------------------------------------------------------------------
# Bias ready
# ----------------------------------------------------------------------------

def ready_waves(enable=10e-9, rise=400e-9, vdd=1.2):
    time = np.arange(0, 2e-6, 1e-9)
    pll_en = np.where(time > enable, vdd, 0.0)
    ready = np.where(time > rise, vdd, 0.0)
    return time, {"v(pll_en)": pll_en, "v(ready)": ready, "v(vbg)": np.full(time.shape, 1.2)}


def test_ready_delay_known_answer():
    assert model.ready_delay(*ready_waves(), 1.2) == pytest.approx(390e-9, abs=2e-9)
    assert model.ready_delay(*ready_waves(rise=790e-9), 1.2) == pytest.approx(780e-9, abs=2e-9)



@pytest.mark.parametrize("fault", ["high_first", "never", "no_ready", "two_enables"])
def test_ready_delay_refuses(fault):
    time, columns = ready_waves()
    if fault == "high_first":
        columns["v(ready)"][:5] = 1.2
    elif fault == "never":
        columns["v(ready)"][:] = 0.0
    elif fault == "no_ready":
        del columns["v(ready)"]
    elif fault == "two_enables":
        columns["v(pll_en)"][500:600] = 0.0
    with pytest.raises(BenchError):
        model.ready_delay(time, columns, 1.2)


# ----------------------------------------------------------------------------
# Ring windows
# ----------------------------------------------------------------------------

def ring_waves(frequency=2.84e9, stop=4e-9, growth=3e9, amplitude=0.35, step=5e-12):
    """A kicked ring whose swing grows to amplitude, or dies away with a negative growth."""
    time = np.arange(0, stop, step)
    if growth > 0:
        envelope = amplitude / (1 + np.exp(-growth * (time - 0.4e-9)))
    else:
        envelope = 0.03 * np.exp(growth * time)
    swing = envelope * np.sin(2 * math.pi * frequency * time)
    return time, {"v(vcop)": 1.9 + swing / 2, "v(vcon)": 1.9 - swing / 2}


@pytest.mark.parametrize("frequency", [2.84e9, 1.42e9 * 1.9])
def test_window_frequency_known_answer(frequency):
    assert model.window_frequency(*ring_waves(frequency), "ring") == pytest.approx(frequency, rel=1e-4)


def test_window_frequency_of_a_ring_that_does_not_start():
    assert model.window_frequency(*ring_waves(growth=-2e9), "ring") == 0.0


def test_window_frequency_too_short():
    assert model.window_frequency(*ring_waves(stop=1.5e-9), "ring") is None


@pytest.mark.parametrize("fault", ["missing", "nan"])
def test_window_frequency_refuses(fault):
    time, columns = ring_waves()
    if fault == "missing":
        del columns["v(vcon)"]
    else:
        columns["v(vcop)"][300] = float("nan")
    with pytest.raises(BenchError):
        model.window_frequency(time, columns, "ring")


def test_window_deck_keeps_fifty_steps_a_3g2_cycle(tmp_path):
    setup = Setup("slow", 1.14, 2.375, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    state = tmp_path / "state.ic"
    state.write_text("* Recorded at simulation time: 5e-07\n.ic v(xvco.vg3) = 0.74\n.ic v(xvco.tailg) = 0.93\n")
    lines = model.window_deck(setup, tmp_path / "hoarlo_vco.spice", "w", 8, 2.35e9, state)
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0][1]) <= 1 / (50 * 3.2e9) * 1.0001
    assert ".ic v(xvco.vg3)=0.74" in lines and ".ic v(xvco.tailg)=0.93" in lines
    assert any(line.startswith(".option method=trap") for line in lines)


def test_hold_deck_writes_every_state(tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = model.hold_deck(setup, tmp_path / "hoarlo_vco.spice", "holdstart", "start", model.START_TIMES)
    writes = [line for line in lines if line.startswith("wrnodev")]
    assert writes == [f"wrnodev holdstart_{index}.ic" for index in range(len(model.START_TIMES))]
    assert not any(line.startswith("ik") for line in lines)


# ----------------------------------------------------------------------------
# Settled time
# ----------------------------------------------------------------------------

def test_settled_after_known_answer():
    times = (40e-9, 100e-9, 200e-9, 400e-9)
    found = model.settled_after(times, (-5e-3, -5e-3, -3e-3, -0.3e-3))
    assert found == pytest.approx(200e-9 + 200e-9 * 2 / 2.7, rel=1e-6)
    assert model.settled_after(times, (5e-3, 5e-3, 3e-3, 0.3e-3)) == pytest.approx(found)


def test_settled_after_edges():
    assert model.settled_after((40e-9, 100e-9), (0.5e-3, 0.2e-3)) == pytest.approx(40e-9)
    assert model.settled_after((40e-9, 100e-9), (5e-3, 2e-3)) is None


@pytest.mark.parametrize("times, offsets", [((40e-9, 100e-9), (1e-3,)), ((100e-9, 40e-9), (2e-3, 0.0)),
                                            ((40e-9, 100e-9), (float("nan"), 0.0)), ((), ())])
def test_settled_after_refuses(times, offsets):
    with pytest.raises(BenchError):
        model.settled_after(times, offsets)


# ----------------------------------------------------------------------------
# Offset rows of the parameter file
# ----------------------------------------------------------------------------

def params_with_rows(start, settle):
    scalars = {"corner": "slow", "vdda": 2.375, "pfd_reset_s": 6.9e-10, "pfd_window_s": 4.7e-10,
               "refrx_delay_s": 2.6e-10, "div_delay_s": 7.2e-10, "lpf_r": 12500.0, "lpf_c1": 3.07e-11,
               "lpf_c2": 1.5e-12, "preset_tau_s": 8.4e-8, "ready_delay_s": 4.5e-7, "ring_settle_s": 6.0e-7}
    ring = [(band, vctrl, 3e9 / (1 + 0.053 * band) * (1 + 0.1 * (vctrl - 1.25)))
            for band in range(32) for vctrl in (0.9, 1.6)]
    icp = {code: (4e-6 * code, 4e-6 * code) for code in modelfit.REQUIRED_ICP}
    return modelfit.ModelParams(scalars, ring, icp, start, settle)


def test_offset_rows_round_trip(tmp_path):
    start = [(0.5e-6, -1.0), (1e-6, -0.0674), (2e-6, 0.0106)]
    settle = [(40e-9, -0.0041), (100e-9, -0.0063)]
    path = tmp_path / "slow.params"
    modelfit.write_params(path, params_with_rows(start, settle))
    back = modelfit.read_params(path)
    assert np.allclose(back.start, start, rtol=1e-6) and np.allclose(back.settle, settle, rtol=1e-6)


@pytest.mark.parametrize("start", [[(1e-6, -0.1), (0.5e-6, 0.0)], [(0.5e-6, -1.5)], [(0.0, 0.1)],
                                   [(float("nan"), 0.1)]])
def test_offset_rows_refused_by_the_writer(tmp_path, start):
    with pytest.raises(ModelFitError):
        modelfit.write_params(tmp_path / "x.params", params_with_rows(start, []))


@pytest.mark.parametrize("row", ["start 1e-6", "settle 4e-8 -0.4O", "start 2e-6 0.1\nstart 1e-6 0.1"])
def test_offset_rows_refused_by_the_reader(tmp_path, row):
    path = tmp_path / "x.params"
    modelfit.write_params(path, params_with_rows([], []))
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(ModelFitError):
        modelfit.read_params(path)


# ----------------------------------------------------------------------------
# Cold starts without a lock
# ----------------------------------------------------------------------------
COLD_GOOD = Path(__file__).parent / "cases" / "modelfit" / "cold_good.txt"


def cold_without(mode):
    """The good cold run with one mode's lock lines replaced by its no_lock line."""
    lines = [line for line in COLD_GOOD.read_text().splitlines()
             if not (line.split()[:1] != ["assert_failures"] and line.split()[1:2] == [str(mode)])]
    return "\n".join([f"no_lock {mode} 6000", *lines]) + "\n"


def test_cold_run_with_a_mode_unlocked():
    run = modelfit.parse_model_output(cold_without(0), "cold")
    assert run.no_lock == {0: 6000}
    assert sorted(run.cold_start_us) == [1, 2, 3]
    run = modelfit.parse_model_output(cold_without(3), "cold")
    assert run.no_lock == {3: 6000} and sorted(run.band_code) == [0, 1, 2]


def test_cold_run_unlocked_mode_with_a_lock_time_raises():
    text = cold_without(2).replace("no_lock 2 6000", "no_lock 1 6000")
    with pytest.raises(ModelFitError):
        modelfit.parse_model_output(text, "cold")


def test_relock_run_with_no_lock_raises():
    text = "no_lock 0 6000\n" + (Path(__file__).parent / "cases" / "modelfit" / "relock_good.txt").read_text()
    with pytest.raises(ModelFitError):
        modelfit.parse_model_output(text, "relock")
