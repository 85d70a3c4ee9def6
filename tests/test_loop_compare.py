# ============================================================================
# test_loop_compare.py   Step responses, model comparison and ring drift
# ============================================================================
import numpy as np
import pytest

from hoarlo import loopmeas, modelfit
from hoarlo.bench import loop, loopmodel
from hoarlo.bench.ngspice import BenchError
from hoarlo.waves import WaveError

PERIOD = 10e-9
STEP = 0.5e-9


def record_from(errors, first=0.0):
    ref = first + np.arange(len(errors)) * PERIOD
    return loopmeas.phase_errors(ref, ref + np.asarray(errors), start=0.0)


# ----------------------------------------------------------------------------
# Step response of a run
# ----------------------------------------------------------------------------

def test_step_response_counts_from_the_cycle_before_the_step():
    errors = np.array([3, 5, -495, -400, -300, -200, 0]) * 1e-12
    record = record_from(errors)
    step_time = 2 * PERIOD - PERIOD / 4
    response = loopmeas.step_response(record, step_time, 4)
    assert response == pytest.approx(np.array([-500, -405, -305, -205]) * 1e-12, abs=1e-15)


def test_step_response_needs_a_cycle_before_and_enough_after():
    record = record_from(np.array([-500, -400, -300]) * 1e-12)
    with pytest.raises(loopmeas.LoopError, match="before the step"):
        loopmeas.step_response(record, -1e-9, 2)
    with pytest.raises(loopmeas.LoopError, match="2 cycles after"):
        loopmeas.step_response(record, PERIOD / 2, 3)


# ----------------------------------------------------------------------------
# Difference of two responses
# ----------------------------------------------------------------------------

def test_difference_is_the_widest_cycle_in_percent_of_the_step():
    model = np.array([-500, -450, -400, -350]) * 1e-12
    short = np.array([-500, -440, -380, -300]) * 1e-12
    percent, worst = loopmeas.response_difference(model, short, STEP)
    assert percent == pytest.approx(10.0)
    assert worst == 3


def test_difference_catches_a_factor_of_two_and_a_swapped_sign():
    model = np.array([-500, -400, -300, -200]) * 1e-12
    correction = model - model[0]
    doubled = model[0] + 2 * correction
    assert loopmeas.response_difference(model, doubled, STEP)[0] == pytest.approx(60.0)
    assert loopmeas.response_difference(model, -model, STEP)[0] == pytest.approx(200.0)


@pytest.mark.parametrize("wide", [0, 3])
def test_difference_takes_the_widest_cycle_wherever_it_falls_and_in_either_order(wide):
    first = np.array([-500, -400, -300, -200]) * 1e-12
    second = first.copy()
    second[wide] += 50e-12
    second[3 - wide] -= 20e-12
    for a, b in ((first, second), (second, first)):
        percent, worst = loopmeas.response_difference(a, b, STEP)
        assert percent == pytest.approx(10.0)
        assert worst == wide


def test_difference_refuses_unequal_empty_or_garbled_responses():
    five = np.zeros(5)
    with pytest.raises(loopmeas.LoopError, match="cannot be compared"):
        loopmeas.response_difference(five, np.zeros(4), STEP)
    with pytest.raises(loopmeas.LoopError, match="cannot be compared"):
        loopmeas.response_difference([], [], STEP)
    with pytest.raises(loopmeas.LoopError, match="not finite"):
        loopmeas.response_difference(five, np.array([0, 0, np.nan, 0, 0]), STEP)
    with pytest.raises(loopmeas.LoopError, match="step"):
        loopmeas.response_difference(five, five, 0.0)


# ----------------------------------------------------------------------------
# The model's phase records
# ----------------------------------------------------------------------------

def test_model_response_turns_ref_less_fb_into_fb_less_ref():
    # the model's ref_clk edge less its fb_clk edge: +0.5 ns after the reference moved late
    phase = [(-2, 4e-12), (-1, 4e-12), (0, 504e-12), (1, 454e-12), (2, 404e-12)]
    response = loopmeas.model_response(phase, 3)
    assert response == pytest.approx(np.array([-500, -450, -400]) * 1e-12, abs=1e-15)


def test_model_response_refuses_missing_or_repeated_cycles():
    with pytest.raises(loopmeas.LoopError, match=r"cycles \[-1\]"):
        loopmeas.model_response([(0, 5e-10), (1, 4e-10)], 2)
    with pytest.raises(loopmeas.LoopError, match=r"cycles \[2\]"):
        loopmeas.model_response([(-1, 0.0), (0, 5e-10), (1, 4e-10)], 3)
    with pytest.raises(loopmeas.LoopError, match="twice"):
        loopmeas.model_response([(-1, 0.0), (0, 5e-10), (0, 4e-10)], 1)


def test_model_response_from_a_step_run_printout():
    text = "\n".join(["icp_code 3 14", "band_code 3 6", "dcount 3 70", "lock_vctrl 3 1.3450",
                      *[f"phase {cycle} {value:.6e}" for cycle, value in
                        ((-1, 2e-12), (0, 502e-12), (1, 470e-12))],
                      "assert_failures 0"])
    run = modelfit.parse_model_output(text, "step")
    assert loopmeas.model_response(run.phase, 2) == pytest.approx([-500e-12, -468e-12], abs=1e-15)


# ----------------------------------------------------------------------------
# Ring drift
# ----------------------------------------------------------------------------

def chirp_edges(f0, slope, stop):
    """Rising edges of a ring whose frequency is f0 + slope * t."""
    time = np.linspace(0, stop, 400001)
    cycles = f0 * time + slope * time ** 2 / 2
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_ring_drift_of_a_falling_frequency():
    # 3.21 GHz falling 0.2 MHz a ns: windows centred 10 ns apart, 2 MHz apart
    edges = chirp_edges(3.21e9, -0.2e15, 30e-9)
    drift, late = loopmeas.ring_drift(edges, 25e-9, 10e-9)
    assert drift == pytest.approx(-2e6, abs=0.05e6)
    assert late == pytest.approx(3.21e9 - 0.2e15 * 20e-9, abs=0.05e6)
    rising = chirp_edges(3.21e9, 0.1e15, 30e-9)
    assert loopmeas.ring_drift(rising, 25e-9, 10e-9)[0] == pytest.approx(1e6, abs=0.05e6)


def test_ring_drift_needs_edges_across_both_windows():
    edges = chirp_edges(3.2e9, 0.0, 30e-9)
    with pytest.raises(loopmeas.LoopError, match="do not span"):
        loopmeas.ring_drift(edges, 15e-9, 10e-9)
    with pytest.raises(loopmeas.LoopError, match="do not span"):
        loopmeas.ring_drift(edges, 35e-9, 10e-9)
    with pytest.raises(loopmeas.LoopError, match="monotonically"):
        loopmeas.ring_drift(edges[::-1], 25e-9, 10e-9)
    with pytest.raises(loopmeas.LoopError, match="window"):
        loopmeas.ring_drift(edges, 25e-9, 0.0)


# ----------------------------------------------------------------------------
# Model fit in the loop bench and the settling aid's law
# ----------------------------------------------------------------------------

def test_ring_rows_keep_the_measured_band_and_scale_the_others():
    points = ((1.40, 3.226e9), (1.30, 3.174e9))
    rows = loopmodel.ring_rows(6, points)
    assert [row for row in rows if row[0] == 6] == [(6, 1.30, 3.174e9), (6, 1.40, 3.226e9)]
    band0 = [row[2] for row in rows if row[0] == 0]
    assert band0[0] == pytest.approx(3.174e9 * (1 + 6 * 0.053))
    assert len(rows) == 2 * modelfit.BANDS
    with pytest.raises(BenchError, match="2 needed"):
        loopmodel.ring_rows(6, points[:1])


def test_pump_rows_hold_the_measured_code_and_every_listed_one():
    rows = loopmodel.pump_rows(14, (56e-6, 55e-6))
    assert rows[14] == (56e-6, 55e-6)
    assert rows[8] == pytest.approx((32e-6, 55e-6 * 8 / 14))
    assert set(modelfit.REQUIRED_ICP) <= set(rows)


def test_divider_delay_refuses_a_run_without_the_divider_nodes():
    time = np.linspace(0, 20e-9, 100)
    columns = {"v(xpll.vcop)": time, "v(xpll.vcon)": time, "v(div4_clk)": time, "v(fb_clk)": time}
    failure = loopmodel.divider_delay(time, columns, 1.2, "short_loop")
    assert isinstance(failure, BenchError) and "v(xpll.divp)" in str(failure)
    measured = loopmodel.Measured(6, 14, ((1.3, 3.17e9), (1.4, 3.22e9)), 1.35, 260e-12, failure)
    with pytest.raises(BenchError, match="v\\(xpll.divp\\)"):
        loopmodel.fit(None, measured)


def test_settling_aid_pushes_with_vdda_against_its_gain():
    preset = loop.Preset(band=6, vctrl=1.345, kvco=520e6)
    law = loop.chain_law(preset, 2.5)
    assert law["vsupply"] == 2.5
    assert law["kpush"] == pytest.approx(-0.70 * 520e6)
    assert law["fzero"] == pytest.approx((3.2e9 + 520e6 * (1.25 - 1.345)) * (1 + 6 * 0.053))


def test_divider_delay_known_answer_from_loop_vectors():
    from tests.test_model_fit import chain_columns, square

    period = 1 / 3.2e9
    time = np.arange(0, 24e-9, 1e-12)
    stages = [25e-12, 60e-12, 80e-12, 150e-12]
    retime = 0.3e-9
    columns = {key.replace("v(", "v(xpll.") if key != "v(div4_clk)" else key: value
               for key, value in chain_columns(time, stages, period).items()}
    columns["v(fb_clk)"] = square(time, 32 * period, 0.1e-9 + sum(stages) + retime)
    delay = loopmodel.divider_delay(time, columns, 1.2, "short_loop")
    assert delay == pytest.approx(sum(stages) + retime, abs=3e-12)


# ----------------------------------------------------------------------------
# Ring drift from the ring's own nodes, and the settled-start check
# ----------------------------------------------------------------------------

def ring_columns(f0, slope, stop, step=1e-12):
    """vcop and vcon of a ring whose frequency is f0 + slope * t, swinging 0.6 V apart."""
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * (f0 * time + slope * time ** 2 / 2)
    return time, {"v(xpll.vcop)": 2.1 + 0.3 * np.sin(phase), "v(xpll.vcon)": 2.1 - 0.3 * np.sin(phase)}


@pytest.mark.parametrize("slope", [-0.02e15, 0.01e15])
def test_drift_from_the_ring_nodes_follows_a_known_ramp(slope):
    # 10 ns windows: the drift is slope * 10 ns, -0.2 and +0.1 MHz
    time, columns = ring_columns(3.2e9, slope, 40e-9)
    edges = loop.ring_edges(time, columns, "short_loop")
    assert np.diff(edges) == pytest.approx(1 / 3.2e9, rel=1e-3)
    drift, late = loopmeas.ring_drift(edges, 35e-9, 10e-9)
    assert drift == pytest.approx(slope * 10e-9, abs=2e3)
    assert late == pytest.approx(3.2e9 + slope * 30e-9, abs=2e3)


def test_drift_from_the_ring_nodes_refuses_a_missing_node():
    time, columns = ring_columns(3.2e9, 0.0, 30e-9)
    del columns["v(xpll.vcon)"]
    with pytest.raises(WaveError, match="vcon"):
        loop.ring_edges(time, columns, "short_loop")


def test_drift_from_swapped_ring_nodes_keeps_its_sign():
    # vcop and vcon swapped: the falling edges serve, and a falling ring still drifts down
    time, columns = ring_columns(3.2e9, -0.02e15, 40e-9)
    swapped = {"v(xpll.vcop)": columns["v(xpll.vcon)"], "v(xpll.vcon)": columns["v(xpll.vcop)"]}
    drift, _ = loopmeas.ring_drift(loop.ring_edges(time, swapped, "short_loop"), 35e-9, 10e-9)
    assert drift == pytest.approx(-0.2e6, abs=2e3)


@pytest.mark.parametrize("drift, settled", [(0.1e6, True), (-0.1e6, True), (0.2e6, True),
                                            (0.25e6, False), (-0.25e6, False), (-3.05e6, False)])
def test_settled_ring_within_the_drift_limit_either_way(drift, settled):
    assert loopmeas.ring_settled(drift) is settled


def test_settled_check_refuses_a_drift_that_is_not_a_number():
    with pytest.raises(loopmeas.LoopError, match="not finite"):
        loopmeas.ring_settled(float("nan"))
