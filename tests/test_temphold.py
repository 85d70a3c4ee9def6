# ============================================================================
# test_temphold.py   Temperature hold sweeps, figures and tap estimate
# ============================================================================

from pathlib import Path

import pytest

from hoarlo import modelfit
from hoarlo.bench import temphold
from hoarlo.bench.ngspice import BenchError
from hoarlo.bench.temphold import Sweep

CASES = Path(__file__).parent / "cases" / "temphold"


def read(name):
    return (CASES / name).read_text()


def sweep(mode=3, start=0.0, band=1, min_v=1.0, max_v=1.3, lost=-1.0, lol=0):
    return Sweep(mode, start, band, 12, 1.25, min_v, min_v, max_v, lost, lol, 5.0)


# ----------------------------------------------------------------------------
# Sweep output
# ----------------------------------------------------------------------------

def test_good_sweep_parses():
    sweeps = temphold.parse_sweeps(read("sweep_good.txt"))
    assert [item.mode for item in sweeps] == [0, 1, 2, 3]
    first = sweeps[0]
    assert (first.band, first.icp, first.start) == (13, 20, 0.0)
    assert first.min_v == pytest.approx(0.7790)
    assert first.max_v == pytest.approx(1.2102)
    assert all(item.held for item in sweeps)


def test_lost_sweep_is_not_held():
    sweeps = temphold.parse_sweeps(read("sweep_lost.txt"))
    assert not sweeps[0].held
    assert sweeps[0].lost == pytest.approx(0.912)
    assert all(item.held for item in sweeps[1:])


@pytest.mark.parametrize("name", ["sweep_missing_mode.txt", "sweep_garbled.txt", "sweep_no_asserts.txt",
                                  "sweep_asserts.txt", "sweep_fatal.txt", "sweep_short_line.txt",
                                  "sweep_nan.txt"])
def test_bad_sweep_output_fails(name):
    with pytest.raises(BenchError):
        temphold.parse_sweeps(read(name))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        temphold.parse_sweeps("")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_margin_known_answer():
    assert temphold.margin(sweep(min_v=0.62, max_v=1.70), 2.375) == pytest.approx(0.12)
    assert temphold.margin(sweep(min_v=0.90, max_v=1.80), 2.375) == pytest.approx(0.075)
    assert temphold.margin(sweep(min_v=0.45, max_v=1.30), 2.375) == pytest.approx(-0.05)


def test_hold_figures_take_the_least_margin_in_either_order():
    near = sweep(min_v=0.56, max_v=1.3)
    far = sweep(min_v=0.9, max_v=1.5)
    for sweeps in ([near, far], [far, near]):
        ok, least = temphold.hold_figures(sweeps, 2.625)
        assert ok == 1
        assert least == pytest.approx(0.06)


def test_hold_fails_on_a_lost_lock_or_a_window_miss():
    held = sweep(min_v=0.9, max_v=1.5)
    for bad in (sweep(min_v=0.9, max_v=1.5, lost=0.4), sweep(min_v=0.9, max_v=1.5, lol=1),
                sweep(min_v=0.48, max_v=1.5)):
        for sweeps in ([held, bad], [bad, held]):
            assert temphold.hold_figures(sweeps, 2.375)[0] == 0
    with pytest.raises(BenchError):
        temphold.hold_figures([], 2.375)


# ----------------------------------------------------------------------------
# Ends of the range and tap estimate
# ----------------------------------------------------------------------------

def test_other_end():
    assert temphold.other_end(105.0) == 0.0
    assert temphold.other_end(0.0) == 105.0
    with pytest.raises(BenchError):
        temphold.other_end(25.0)


def test_corner_temperature_from_the_environment():
    assert temphold.corner_temp({"SIGNOFF_TEMP": "105"}) == 105.0
    for environ in ({}, {"SIGNOFF_TEMP": "hot"}):
        with pytest.raises(BenchError):
            temphold.corner_temp(environ)


def linear_curve(scale):
    """Every band whole, f = scale * f_band * (1 + 0.2 (vctrl - 1.25)), band 1 at 3.2 GHz."""
    points = []
    for band in range(modelfit.BANDS):
        centre = 3.2e9 * 1.053 / (1 + 0.053 * band)
        for vctrl in (0.5, 0.9, 1.25, 1.6, 2.0):
            points.append((band, vctrl, scale * centre * (1 + 0.2 * (vctrl - 1.25))))
    return modelfit.TuningCurve(points)


def test_far_point_known_answer():
    assert temphold.far_point(linear_curve(1.0), 1, 3) == pytest.approx(1.25, abs=1e-4)
    assert temphold.far_point(linear_curve(0.95), 1, 3) == pytest.approx(1.25 + (1 / 0.95 - 1) / 0.2, abs=5e-3)
    assert temphold.far_point(linear_curve(0.5), 1, 3) is None


def test_tap_drift_known_answer_both_ways():
    own, cold = linear_curve(1.0), linear_curve(1.05)
    move = (1 / 1.05 - 1) / 0.2       # lock point from 105 C to 0 C, about -0.238 V
    temps = (105.0, 0.0)
    for start in (0.0, 1.0):
        drift = temphold.tap_drift(sweep(start=start), (own, cold), temps)
        assert drift == pytest.approx(move, abs=5e-3)
        assert drift < 0
    assert temphold.tap_drift(sweep(start=0.0), (own, linear_curve(0.5)), temps) is None


def test_model_ring_deck_takes_a_temperature(tmp_path):
    from hoarlo.bench import model, ngspice
    setup = ngspice.Setup("slow", 1.14, 2.375, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    job = model.RingJob("vmid00", 0, 1.25, 3.0e9, 3.6e9)
    plain = model.ring_deck(setup, tmp_path / "vco.spice", "deck", [job])
    cold = model.ring_deck(setup, tmp_path / "vco.spice", "deck", [job], 0.0)
    assert not any(line.startswith(".temp") for line in plain)
    header = cold.index(f".include {setup.header}")
    assert cold.index(".temp 0") > header
    assert [line for line in cold if line != ".temp 0"] == plain


def test_deck_logs_must_state_the_override(tmp_path):
    (tmp_path / "vmid00.log").write_text("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n" * 3)
    temphold.check_temperature(tmp_path, "vmid", 0.0)
    with pytest.raises(BenchError):
        temphold.check_temperature(tmp_path, "vmid", 105.0)
    (tmp_path / "vmid01.log").write_text("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n")
    with pytest.raises(BenchError):
        temphold.check_temperature(tmp_path, "vmid", 0.0)
    (tmp_path / "vmid01.log").write_text("no analysis\n")
    with pytest.raises(BenchError):
        temphold.check_temperature(tmp_path, "vmid", 0.0)
    with pytest.raises(BenchError):
        temphold.check_temperature(tmp_path, "shape", 0.0)


def test_shifted_rows_slide_the_table_along_vctrl():
    rows = [(0, 0.5, 1.0e9), (0, 1.0, 2.0e9), (0, 1.5, 3.0e9), (1, 0.5, 4.0e9), (1, 1.5, 5.0e9)]
    up = dict(((band, vctrl), f) for band, vctrl, f in temphold.shifted_rows(rows, 0.25))
    assert up[(0, 0.5)] == pytest.approx(1.0e9)
    assert up[(0, 1.0)] == pytest.approx(1.5e9)
    assert up[(0, 1.5)] == pytest.approx(2.5e9)
    assert up[(1, 1.5)] == pytest.approx(4.75e9)
    down = dict(((band, vctrl), f) for band, vctrl, f in temphold.shifted_rows(rows, -0.25))
    assert down[(0, 0.5)] == pytest.approx(1.5e9)
    assert down[(0, 1.5)] == pytest.approx(3.0e9)
    assert temphold.shifted_rows(rows, 0.0) == sorted(rows)


def test_lost_temperature_both_ways():
    lost = sweep(lost=0.169)
    assert temphold.lost_temp(lost, (0.0, 105.0)) == pytest.approx(17.745)
    assert temphold.lost_temp(lost, (105.0, 0.0)) == pytest.approx(87.255)
    assert temphold.lost_temp(sweep(), (0.0, 105.0)) is None
    assert temphold.state(lost, (0.0, 105.0)) == "lock lost at 17.7 C"
    assert temphold.state(sweep(lol=1), (0.0, 105.0)) == "lol set"
    assert temphold.state(sweep(), (0.0, 105.0)) == "held"
