# ============================================================================
# test_model_fit.py   Loop equations, tuning fit, parameters and model output
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from hoarlo import modelfit
from hoarlo.bench import model
from hoarlo.bench.ngspice import BenchError
from hoarlo.modelfit import ModelFitError

CASES = Path(__file__).parent / "cases" / "modelfit"

# design loop of the specification
ICP, KVCO, R, C1, C2, N = 100e-6, 250e6, 12.1e3, 30.7e-12, 2.36e-12, 28


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def open_loop(frequency, icp=ICP, kvco=KVCO):
    s = 2j * math.pi * frequency
    z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    return icp / (2 * math.pi) * z * 2 * math.pi * kvco / (s * N)


def test_design_loop_known_answer():
    figures = modelfit.loop_figures(ICP, KVCO, R, C1, C2, N, 0.0)
    assert figures.crossover_hz == pytest.approx(1.5975e6, rel=1e-3)
    assert figures.bandwidth_hz == pytest.approx(2.496e6, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(60.08, abs=0.02)

    # unity gain at the crossover, -3 dB of the closed loop at the bandwidth
    assert abs(open_loop(figures.crossover_hz)) == pytest.approx(1, rel=1e-6)
    gain = open_loop(figures.bandwidth_hz)
    assert abs(gain / (1 + gain)) == pytest.approx(1 / math.sqrt(2), rel=1e-4)

    # phase margin of the type-2 third-order loop in closed form
    omega = 2 * math.pi * figures.crossover_hz
    closed = math.degrees(math.atan(omega * R * C1) - math.atan(omega * R * C1 * C2 / (C1 + C2)))
    assert figures.phase_margin_deg == pytest.approx(closed, abs=1e-6)


@pytest.mark.parametrize("icp, kvco", [(2 * ICP, KVCO), (ICP, 2 * KVCO), (ICP / 2, KVCO), (ICP, KVCO / 2)])
def test_factor_two_in_gain_moves_the_figures(icp, kvco):
    design = modelfit.loop_figures(ICP, KVCO, R, C1, C2, N, 0.0)
    moved = modelfit.loop_figures(icp, kvco, R, C1, C2, N, 0.0)
    larger = icp * kvco > ICP * KVCO
    assert (moved.bandwidth_hz > 1.4 * design.bandwidth_hz) if larger else \
        (moved.bandwidth_hz < 0.7 * design.bandwidth_hz)
    assert abs(moved.phase_margin_deg - design.phase_margin_deg) > 3


def test_loop_figures_refuse_bad_values():
    with pytest.raises(ModelFitError):
        modelfit.loop_figures(0, KVCO, R, C1, C2, N, 0.0)
    with pytest.raises(ModelFitError):
        modelfit.loop_figures(ICP, float("nan"), R, C1, C2, N, 0.0)


@pytest.mark.parametrize("delay", [1e-9, 2e-9, 5e-9])
def test_delay_lowers_the_margin_by_omega_tau(delay):
    plain = modelfit.loop_figures(ICP, KVCO, R, C1, C2, N, 0.0)
    delayed = modelfit.loop_figures(ICP, KVCO, R, C1, C2, N, delay)

    # a pure delay leaves the gain, so the crossover stays and the phase falls by omega tau
    assert delayed.crossover_hz == pytest.approx(plain.crossover_hz, rel=1e-9)
    drop = math.degrees(2 * math.pi * plain.crossover_hz * delay)
    assert plain.phase_margin_deg - delayed.phase_margin_deg == pytest.approx(drop, abs=1e-6)

    # 2 ns at 1.5975 MHz is 1.150 deg, against 2.30 for twice the delay and -1.15 for the wrong sign
    if delay == 2e-9:
        assert delayed.phase_margin_deg == pytest.approx(60.08 - 1.150, abs=0.02)

    # the closed loop rises with the delay's peaking, never falls
    assert delayed.bandwidth_hz > plain.bandwidth_hz


def test_delay_in_the_open_loop():
    from hoarlo.loopnoise import Loop
    plain = Loop(ICP, KVCO, R, C1, C2, N)
    delayed = Loop(ICP, KVCO, R, C1, C2, N, delay=3e-9)
    frequency = 2e6
    ratio = delayed.open_loop(frequency) / plain.open_loop(frequency)
    assert abs(ratio) == pytest.approx(1, abs=1e-12)
    assert np.angle(ratio) == pytest.approx(-2 * math.pi * frequency * 3e-9, abs=1e-12)


def test_loop_figures_need_the_delay():
    with pytest.raises(TypeError):
        modelfit.loop_figures(ICP, KVCO, R, C1, C2, N)
    for delay in (None, float("nan"), -1e-9, "1n"):
        with pytest.raises(ModelFitError):
            modelfit.loop_figures(ICP, KVCO, R, C1, C2, N, delay)


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------

def made_up(band, vctrl, gain=0.2):
    """A ring whose period adds a band term and a saturating vctrl term."""
    offset = np.asarray(vctrl) - 1.25
    return 4.2e9 / (1 + 0.053 * band - gain * 0.4 * np.tanh(offset / 0.4))


def made_up_gain(band, vctrl, gain=0.2):
    offset = vctrl - 1.25
    slope = gain / np.cosh(offset / 0.4) ** 2
    return made_up(band, vctrl, gain) ** 2 / 4.2e9 * slope


def made_up_points(whole=(4, 12, 24), gain=0.2):
    points = [(band, 1.25, float(made_up(band, 1.25, gain))) for band in range(32)]
    for band in whole:
        for vctrl in (0.5, 0.7, 0.9, 1.05, 1.4, 1.6, 1.8, 2.0):
            points.append((band, vctrl, float(made_up(band, vctrl, gain))))
    return points


def test_tuning_fit_on_a_made_up_curve():
    curve = modelfit.TuningCurve(made_up_points())
    for band in (0, 4, 7, 12, 19, 31):
        for vctrl in (0.55, 0.9, 1.1, 1.25, 1.33, 1.6, 1.95):
            assert curve.frequency(band, vctrl) == pytest.approx(made_up(band, vctrl), rel=1e-3)
    for band in (4, 9, 24, 28):
        for vctrl in (0.95, 1.25, 1.5):
            assert curve.gain(band, vctrl) == pytest.approx(made_up_gain(band, vctrl), rel=0.03)


def test_tuning_fit_sees_twice_the_gain():
    design = modelfit.TuningCurve(made_up_points())
    steep = modelfit.TuningCurve(made_up_points(gain=0.4))
    ratio = steep.gain(9, 1.3) / design.gain(9, 1.3)
    assert 1.8 < ratio < 2.2


def test_tuning_fit_table_and_band_choice():
    curve = modelfit.TuningCurve(made_up_points())
    grid = curve.grid()
    assert grid[0] == pytest.approx(0.5) and grid[-1] == pytest.approx(2.0)
    assert np.all(np.diff(grid) > 0) and 1.25 in np.round(grid, 6) and 0.9 in np.round(grid, 6)
    target = float(made_up(9, 1.25)) * 1.01
    assert curve.nearest_band(target) == 9


def test_tuning_fit_refusals():
    points = made_up_points()
    with pytest.raises(ModelFitError):
        modelfit.TuningCurve([row for row in points if not (row[0] == 17 and row[1] == 1.25)])
    with pytest.raises(ModelFitError):
        modelfit.TuningCurve([row for row in points if row[1] == 1.25])
    with pytest.raises(ModelFitError):
        modelfit.TuningCurve(points + [(3, 1.25, 3e9)])
    curve = modelfit.TuningCurve(points)
    with pytest.raises(ModelFitError):
        curve.frequency(5, 2.3)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def sample_params():
    scalars = {"corner": "slow", "vdda": 2.375, "pfd_reset_s": 6.9e-10, "pfd_window_s": 4.7e-10,
               "refrx_delay_s": 2.6e-10, "div_delay_s": 7.2e-10, "lpf_r": 12060.0, "lpf_c1": 3.07e-11,
               "lpf_c2": 2.78e-12, "preset_tau_s": 5.1e-8, "ready_delay_s": 1e-6, "ring_settle_s": 2e-8}
    ring = [(band, vctrl, float(made_up(band, vctrl))) for band in range(32) for vctrl in (0.9, 1.25, 1.6)]
    icp = {code: (4.2e-6 * code, 4.1e-6 * code) for code in (1, 8, 15, 16, 32, 63)}
    return modelfit.ModelParams(scalars, ring, icp)


def test_params_round_trip(tmp_path):
    params = sample_params()
    path = tmp_path / "slow.params"
    modelfit.write_params(path, params, ["fitted at slow"])
    back = modelfit.read_params(path)
    assert back.scalars["corner"] == "slow"
    for key, value in params.scalars.items():
        if key != "corner":
            assert back.scalars[key] == pytest.approx(value, rel=1e-5)
    assert sorted(back.icp) == sorted(params.icp)
    assert back.icp[15][0] == pytest.approx(63e-6, rel=1e-6)
    assert back.icp[15][1] == pytest.approx(61.5e-6, rel=1e-6)
    assert len(back.ring) == len(params.ring)
    for (band, vctrl, frequency), row in zip(params.ring, back.ring):
        assert row[0] == band and row[1] == pytest.approx(vctrl) and row[2] == pytest.approx(frequency, rel=1e-7)


def test_params_writer_refuses_incomplete(tmp_path):
    params = sample_params()
    del params.icp[63]
    with pytest.raises(ModelFitError):
        modelfit.write_params(tmp_path / "x.params", params)
    params = sample_params()
    del params.scalars["lpf_r"]
    with pytest.raises(ModelFitError):
        modelfit.write_params(tmp_path / "x.params", params)


def test_params_reader_takes_the_logic_bench_file():
    params = modelfit.read_params(CASES / "typical.params")
    assert params.scalars["lpf_r"] == 12100
    assert params.icp[63] == (252.0e-6, 252.0e-6)
    assert len(params.ring) == 32 * 13


@pytest.mark.parametrize("name", ["params_missing_key.params", "params_garbled.params",
                                  "params_no_code.params", "params_bad_number.params", "absent.params"])
def test_params_reader_refuses(name):
    with pytest.raises(ModelFitError):
        modelfit.read_params(CASES / name)


# ----------------------------------------------------------------------------
# Model run output
# ----------------------------------------------------------------------------

def test_cold_run_parsed():
    run = modelfit.parse_model_output((CASES / "cold_good.txt").read_text(), "cold")
    assert run.cold_start_us == {0: 16.98, 1: 17.37, 2: 17.37, 3: 17.37}
    assert run.icp_code == {0: 22, 1: 19, 2: 16, 3: 15}
    assert run.band_code[3] == 6 and run.dcount[1] == 245
    assert run.lock_vctrl[2] == pytest.approx(1.2111)
    assert run.assert_failures == 0


def test_relock_and_step_runs_parsed():
    relock = modelfit.parse_model_output((CASES / "relock_good.txt").read_text(), "relock")
    assert sum(len(values) for values in relock.relock_us.values()) == 12
    assert relock.relock_us[(2, 0)] == [1.8]
    step = modelfit.parse_model_output((CASES / "step_good.txt").read_text(), "step")
    assert step.phase[0] == (-10, pytest.approx(5.915e-12))
    cycles = [cycle for cycle, _ in step.phase]
    assert cycles == list(range(-10, 120))
    # the 0.5 ns step reaches the detector at cycle 0
    before, after = dict(step.phase)[-1], dict(step.phase)[0]
    assert after - before == pytest.approx(0.5e-9, rel=0.01)


@pytest.mark.parametrize("name, run", [
    ("cold_missing_mode.txt", "cold"), ("cold_garbled.txt", "cold"), ("cold_asserts.txt", "cold"),
    ("cold_no_asserts.txt", "cold"), ("cold_fatal.txt", "cold"), ("cold_nan.txt", "cold"),
    ("relock_short.txt", "relock"), ("step_gap.txt", "step"), ("cold_good.txt", "step"),
    ("cold_good.txt", "warm"),
])
def test_bad_model_output_raises(name, run):
    with pytest.raises(ModelFitError):
        modelfit.parse_model_output((CASES / name).read_text(), run)


def test_empty_model_output_raises():
    with pytest.raises(ModelFitError):
        modelfit.parse_model_output("", "cold")


# ----------------------------------------------------------------------------
# Bench measurements
# ----------------------------------------------------------------------------

def square(time, period, delay, vdd=1.2, edge=20e-12):
    """A clock of the given period, rising at delay, with linear edges."""
    phase = np.mod(time - delay, period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return vdd * (rise - fall)


def chain_columns(time, stages, period):
    ring = square(time, period, 0.1e-9) - 0.6
    div = square(time, period, 0.1e-9 + stages[0]) - 0.6
    div2 = square(time, 2 * period, 0.1e-9 + sum(stages[:2])) - 0.6
    div4 = square(time, 4 * period, 0.1e-9 + sum(stages[:3])) - 0.6
    clock = square(time, 4 * period, 0.1e-9 + sum(stages))
    zero = np.zeros_like(time)
    return {"v(vcop)": ring, "v(vcon)": zero, "v(divp)": div, "v(divn)": zero, "v(div2p)": div2,
            "v(div2n)": zero, "v(div4p)": div4, "v(div4n)": zero, "v(div4_clk)": clock}


def test_chain_delay_known_answer():
    period = 1 / 3.2e9
    time = np.arange(0, 8e-9, 1e-12)
    stages = [25e-12, 60e-12, 80e-12, 150e-12]           # buffer, two dividers, level shifter
    columns = chain_columns(time, stages, period)
    assert model.chain_delay(time, columns, 1.2) == pytest.approx(sum(stages), abs=2e-12)
    doubled = chain_columns(time, [2 * stage for stage in stages], period)
    assert model.chain_delay(time, doubled, 1.2) == pytest.approx(2 * sum(stages), abs=2e-12)

    with pytest.raises(BenchError):
        model.chain_delay(time, dict(columns, **{"v(div4_clk)": np.zeros_like(time)}), 1.2)
    del columns["v(div2p)"]
    with pytest.raises(BenchError):
        model.chain_delay(time, columns, 1.2)


def test_retime_delay_known_answer():
    period = 1.25e-9
    time = np.arange(0, 13e-9, 2e-12)
    clock = square(time, period, 0.6e-9)
    fb = np.where(time > 0.6e-9 + 5 * period + 0.3e-9, 1.2, 0.0)
    columns = {"v(div4_clk)": clock, "v(fb_clk)": fb}
    # the clock crosses mid-supply 10 ps into its 20 ps edge
    assert model.retime_delay(time, columns, 1.2) == pytest.approx(0.29e-9, abs=3e-12)
    with pytest.raises(BenchError):
        model.retime_delay(time, {"v(div4_clk)": clock}, 1.2)


def pump_record(codes, currents, settle=30e-9):
    """Meter current of a pump run: each code's current approached with the given time constant."""
    ends = model.pump_ends(codes)
    starts = np.concatenate([[model.PUMP_WINDOW], ends[:-1]])
    time = np.arange(0, ends[-1] + 0.5e-9, 1e-9)
    meter = np.zeros_like(time)
    level = currents[0]
    for start, end, current in zip(starts, ends, currents):
        inside = (time >= start) & (time < end)
        meter[inside] = current + (level - current) * np.exp(-(time[inside] - start) / settle)
        level = meter[inside][-1]
    meter[time >= ends[-1]] = level
    return time, meter


def test_pump_currents_known_answer():
    codes = [32, 23, 8]
    currents = [134e-6, 96e-6, 33e-6]
    time, meter = pump_record(codes, currents)
    vbg = np.full_like(time, 1.2)
    up = model.pump_currents(time, {"i(vmeter)": -meter, "v(vbg)": vbg}, codes, "up", "pump_up")
    assert [up[code] for code in codes] == pytest.approx(currents, rel=3e-4)
    dn = model.pump_currents(time, {"i(vmeter)": meter, "v(vbg)": vbg}, codes, "dn", "pump_dn")
    assert dn[23] == pytest.approx(96e-6, rel=1e-4)

    # the wrong sign, an unsettled window and a dead bias block must fail
    with pytest.raises(BenchError):
        model.pump_currents(time, {"i(vmeter)": meter, "v(vbg)": vbg}, codes, "up", "pump_up")
    time, slow = pump_record(codes, currents, settle=150e-9)
    with pytest.raises(BenchError):
        model.pump_currents(time, {"i(vmeter)": slow, "v(vbg)": vbg}, codes, "dn", "pump_dn")
    with pytest.raises(BenchError):
        model.pump_currents(time, {"i(vmeter)": meter, "v(vbg)": vbg * 0}, codes, "dn", "pump_dn")
    with pytest.raises(BenchError):
        model.pump_currents(time[:-400], {"i(vmeter)": meter[:-400], "v(vbg)": vbg[:-400]}, codes, "dn",
                            "pump_dn")


def test_trim_code_follows_the_logic():
    curve = modelfit.TuningCurve(made_up_points(whole=(6, 9, 14, 20)))
    band = 6
    rise = curve.frequency(band, 1.6) - curve.frequency(band, 0.9)
    dcount = round(rise * 5e-6 / 4)
    assert model.trim_code(curve, band, 3) == round(model.trim_constant() * 8 / dcount)
    assert model.trim_code(curve, band, 0) == round(model.trim_constant() * 5 / dcount)


def test_tap_code_follows_the_measured_taps():
    curve = modelfit.TuningCurve(made_up_points(whole=(6, 9, 14, 20)))
    band = 6
    design = curve.frequency(band, 1.6) - curve.frequency(band, 0.9)
    dcount = round(design * 5e-6 / 4)

    # the design taps give back the model's own count and code
    taps = {"low": 0.9, "mid": 1.25, "high": 1.6}
    assert model.tap_code(curve, band, 3, dcount, taps) == \
        (round(model.trim_constant() * 8 / dcount), dcount)

    # narrower taps count less, so the code rises
    taps = {"low": 1.0, "mid": 1.25, "high": 1.5}
    measured = curve.frequency(band, 1.5) - curve.frequency(band, 1.0)
    scaled = round(dcount * measured / design)
    assert scaled < 0.85 * dcount
    code, count = model.tap_code(curve, band, 3, dcount, taps)
    assert count == scaled
    assert code == round(model.trim_constant() * 8 / scaled)

    # swapped taps fail
    with pytest.raises(BenchError):
        model.tap_code(curve, band, 3, dcount, {"low": 1.6, "mid": 1.25, "high": 0.9})


def lead_record(delay_up, delay_dn, up=60e-6, dn=62e-6, step=5e-12):
    """Detector clocks and the pump's meter current of the lead deck, each side switching after its delay."""
    time = np.arange(0, model.LEAD_STOP, step)
    ref = np.array([5.1e-9, 15.1e-9])
    fb = np.array([5.1e-9 + model.LEAD_S, 15.1e-9 - model.LEAD_S])

    def clock(rises):
        return np.where(((time > rises[0]) & (time < rises[0] + 5e-9)) | (time > rises[1]), 1.2, 0.0)

    def ramp(start, stop, level):
        # 100 ps linear edges, so that half the current falls at start + 50 ps
        rising = np.clip((time - (start - 50e-12)) / 100e-12, 0, 1)
        falling = np.clip((time - (stop - 50e-12)) / 100e-12, 0, 1)
        return level * (rising - falling)

    reset = 0.5e-9
    pump = ramp(ref[0] + delay_up, fb[0] + reset + delay_up, up)          # up alone first
    pump -= ramp(fb[0] + delay_dn, fb[0] + reset + delay_dn, dn)          # both during reset
    pump -= ramp(fb[1] + delay_dn, ref[1] + reset + delay_dn, dn)         # dn alone
    pump += ramp(ref[1] + delay_up, ref[1] + reset + delay_up, up)
    # a spike of the wrong sign as each switch turns over
    pump -= 80e-6 * np.exp(-((time - (ref[0] + delay_up - 80e-12)) / 20e-12) ** 2)
    return time, {"v(ref_clk)": clock(ref), "v(fb_clk)": clock(fb), "i(vmeter)": -pump,
                  "v(vbg)": np.full_like(time, 1.2)}


def test_pump_lead_delay_known_answer():
    time, columns = lead_record(0.8e-9, 0.9e-9)
    delay, sides = model.pump_lead_delay(time, columns, 1.2, 60e-6, 62e-6)
    # the clocks cross mid-supply on their sample, 2.5 ps after the step on the 5 ps grid
    assert sides == pytest.approx([0.8e-9, 0.9e-9], abs=6e-12)
    assert delay == pytest.approx(0.85e-9, abs=6e-12)

    time, columns = lead_record(1.6e-9, 1.8e-9)
    assert model.pump_lead_delay(time, columns, 1.2, 60e-6, 62e-6)[0] == pytest.approx(1.7e-9, abs=6e-12)

    # the meter's sign swapped, a current that never reaches half and a missing clock fail
    with pytest.raises(BenchError):
        model.pump_lead_delay(time, dict(columns, **{"i(vmeter)": -columns["i(vmeter)"]}), 1.2, 60e-6, 62e-6)
    with pytest.raises(BenchError):
        model.pump_lead_delay(time, columns, 1.2, 150e-6, 62e-6)
    with pytest.raises(BenchError):
        model.pump_lead_delay(time, dict(columns, **{"v(vbg)": 0 * columns["v(vbg)"]}), 1.2, 60e-6, 62e-6)
    del columns["v(fb_clk)"]
    with pytest.raises(BenchError):
        model.pump_lead_delay(time, columns, 1.2, 60e-6, 62e-6)


TAP_LOG = """Circuit: hoarlo model taps
tap_low 0.896060 0.896059 1.2031
tap_mid 1.237320 1.237321 1.2031
tap_high 1.579050 1.579048 1.2031
"""


def test_preset_taps_read_from_the_log():
    assert model.preset_taps(TAP_LOG) == {"low": 0.89606, "mid": 1.23732, "high": 1.57905}
    for broken in (TAP_LOG.replace("tap_mid 1.237320 1.237321", "tap_mid 1.237320 1.137321"),
                   TAP_LOG.replace("tap_high", "tap_top"),
                   TAP_LOG.replace("1.579050", "nan?"),
                   TAP_LOG.replace("1.2031\ntap_high", "0.2031\ntap_high"),
                   TAP_LOG + "tap_low 0.9 0.9 1.2\n",
                   TAP_LOG.replace("tap_low 0.896060 0.896059", "tap_low 1.696060 1.696059")):
        with pytest.raises(BenchError):
            model.preset_taps(broken)


def test_ring_frequency_known_answer(tmp_path):
    frequency = 3.1e9
    time = np.arange(0, 4e-9, 5e-12)
    lines = ["time v(vcop) v(vcon) v(vbg)"]
    for point in time:
        value = 0.3 * math.sin(2 * math.pi * frequency * point)
        lines.append(f"{point:.6e} {value:.6e} {-value:.6e} 1.2")
    (tmp_path / "ring.txt").write_text("\n".join(lines) + "\n")
    setup = type("Setup", (), {"work": tmp_path})()
    job = model.RingJob("ring", 6, 1.25, 2.8e9, 3.3e9)
    assert model.ring_result(setup, job) == pytest.approx(frequency, rel=1e-4)
    # faster than its step limit, or stopped early: run again
    assert model.ring_result(setup, model.RingJob("ring", 6, 1.25, 2.5e9, 3.0e9)) == "fast"
    assert model.ring_result(setup, model.RingJob("ring", 6, 1.25, 1.5e9, 3.3e9)) == "stopped"
    assert model.ring_result(setup, model.RingJob("absent", 6, 1.25, 2.8e9, 3.3e9)) == "stopped"
    # a ring that did not start
    (tmp_path / "flat.txt").write_text("\n".join(["time v(vcop) v(vcon) v(vbg)"] +
                                                   [f"{point:.6e} 0.1 0.0 1.2" for point in time]) + "\n")
    assert model.ring_result(setup, model.RingJob("flat", 6, 1.25, 2.8e9, 3.3e9)) == "slow"


# ----------------------------------------------------------------------------
# Trim constant from the RTL
# ----------------------------------------------------------------------------
def test_trim_constant_is_read_from_the_rtl(tmp_path):
    from hoarlo.bench import model
    source = tmp_path / "ctrl.sv"
    source.write_text("    localparam logic [15:0] KTRIM_RESET        = 16'd652;\n")
    assert model.trim_constant(source) == 652


def test_trim_constant_missing_raises(tmp_path):
    from hoarlo.bench import model
    from hoarlo.bench.ngspice import BenchError
    source = tmp_path / "ctrl.sv"
    source.write_text("    localparam logic [15:0] KTRIM        = 16'd652;\n")
    with pytest.raises(BenchError):
        model.trim_constant(source)


# ----------------------------------------------------------------------------
# Shape between flat points
# ----------------------------------------------------------------------------
def test_tuning_curve_keeps_the_measured_slope_sign():
    # band 28 at fast: nearly flat from 0.5 to 0.9 V, then rising
    shape = {0.5: 1.9449e9, 0.9: 1.9536e9, 1.05: 1.9754e9, 1.25: 2.0104e9, 1.4: 2.0374e9,
             1.6: 2.0740e9, 1.8: 2.1071e9, 2.125: 2.1127e9}
    points = [(band, 1.25, 2.0104e9 * (1 + 0.03 * (28 - band))) for band in range(32)]
    points = [point for point in points if point[0] != 28]
    points += [(28, vctrl, frequency) for vctrl, frequency in shape.items()]
    curve = modelfit.TuningCurve(points)
    assert curve.frequency(28, 0.65) < 1.9449e9          # the spline's own dip
    vctrl, frequency = curve.table(28)
    assert np.all(np.diff(frequency) >= 0)
    assert frequency[0] == pytest.approx(1.9449e9, rel=1e-6)
    assert frequency[list(np.round(vctrl, 3)).index(0.65)] == pytest.approx(1.9449e9, rel=1e-6)
    rising = (vctrl >= 1.0) & (vctrl <= 1.9)
    assert np.array_equal(frequency[rising], [curve.frequency(28, value) for value in vctrl[rising]])


# ----------------------------------------------------------------------------
# Ring decks that end in an aborted job
# ----------------------------------------------------------------------------
RING_ABORT = Path(__file__).parent / "cases" / "modelfit" / "ring_last_abort.log"


def test_last_ring_job_aborted_is_left_to_the_retry():
    assert model.last_job_stopped(RING_ABORT.read_text())


@pytest.mark.parametrize("change", [
    ("tran simulation(s) aborted\n", ""),
    ("Error: incomplete or empty netlist", "Error: unknown subckt hoarlo_ring_stage"),
    ("Total elapsed", "Error: no such vector v(vcop)\nTotal elapsed"),
])
def test_other_ngspice_failures_still_fail(change):
    text = RING_ABORT.read_text().replace(*change)
    assert not model.last_job_stopped(text)
