# ============================================================================
# test_divjitter.py   Divider-added jitter budget
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.special import sici

from hoarlo import divjitter

CASES = Path(__file__).parent / "cases" / "divjitter"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def sinc_squared_primitive(x):
    """Integral of sinc^2 from 0 to x, with sinc(x) = sin(pi x) / (pi x)."""
    if x == 0:
        return 0.0
    u = math.pi * x
    return (sici(2 * u)[0] - math.sin(u) ** 2 / u) / math.pi


def flat_latch(hold_density=1.5e-11, track_density=(1.5e-11, 1.5e-11), rq=1000.0,
               cq=30e-15, swing=0.35):
    """Latch with a white noise current, given separately for hold and track."""
    frequency = np.geomspace(1e3, 1e11, 81)
    ones = np.ones_like(frequency)
    return divjitter.Latch(
        i0=swing / rq,
        rq=rq,
        cq=cq,
        swing=swing,
        frequency=frequency,
        hold_power=hold_density ** 2 * ones,
        track_vdiff=np.array([0.0, swing]),
        track_power=np.array([density ** 2 * ones for density in track_density]),
    )


def write_point(path, density, vdiff, hold, rq=1000.0, cq=30e-15):
    frequency = np.geomspace(1e3, 1e11, 41)
    impedance = rq / np.sqrt(1 + (2 * np.pi * frequency * rq * cq) ** 2)
    with open(path, "w") as handle:
        handle.write(" frequency inoise_spectrum zq vd holding\n")
        for f, z in zip(frequency, impedance):
            handle.write(f" {f:.10e} {density:.10e} {z:.10e} {vdiff:.10e} {float(hold):.10e}\n")


def write_point_set(folder):
    write_point(folder / "div_noise_01.txt", 1.5e-11, 0.35, False)
    write_point(folder / "div_noise_02.txt", 1.5e-11, 0.15, False)
    write_point(folder / "div_noise_03.txt", 1.5e-11, 0.0, False)
    write_point(folder / "div_noise_04.txt", 1.5e-11, 0.35, True)


# ----------------------------------------------------------------------------
# Example of 16x from "Jitter Analysis of Current-Mode Logic Frequency
# Dividers", section 3.3 (stated inputs typed in)
# ----------------------------------------------------------------------------

EXAMPLE_LOOP = divjitter.Loop(n=16, kp=5.03e-6, ko=1.303e10, kf=1.97e11,
                              zero=3.178e6, pole=4.116e7)
EXAMPLE_SIGMA        = 100e-12
EXAMPLE_FD_BANDWIDTH = 200e6
PUBLISHED_BANDWIDTH  = 4.7e6
PUBLISHED_JITTER     = 20e-12


def test_example_bandwidth_within_ten_percent_of_published():
    bandwidth = EXAMPLE_LOOP.bandwidth()
    assert bandwidth == pytest.approx(PUBLISHED_BANDWIDTH, rel=0.10)
    assert bandwidth == pytest.approx(4.757e6, rel=0.005)


def test_example_output_jitter_from_stated_inputs():
    sigma = divjitter.output_jitter(EXAMPLE_SIGMA, EXAMPLE_LOOP, EXAMPLE_FD_BANDWIDTH)
    assert sigma * 1e12 == pytest.approx(17.57, rel=0.01)


@pytest.mark.xfail(strict=True, reason=(
    "Section 3.3 states B_FD = 200 MHz (2 f_in), and with it and the other stated inputs the "
    "exact integral of (3.12) gives 17.6 ps against the published 20 ps (12% under). The "
    "section gives no value for the integral of |H|^2 and shows |H| only as a plot from the "
    "PLL it cites (Fig. 3.6). 20 ps would need that integral 30% larger, as about 154 MHz in "
    "place of the stated 200 MHz would give."))
def test_example_output_jitter_within_ten_percent_of_published():
    sigma = divjitter.output_jitter(EXAMPLE_SIGMA, EXAMPLE_LOOP, EXAMPLE_FD_BANDWIDTH)
    assert sigma / PUBLISHED_JITTER == pytest.approx(1, rel=0.10)


def test_example_published_jitter_needs_narrower_noise_bandwidth():
    sigma = divjitter.output_jitter(EXAMPLE_SIGMA, EXAMPLE_LOOP, 154e6)
    assert sigma / PUBLISHED_JITTER == pytest.approx(1, rel=0.005)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def test_nominal_loop_bandwidth():
    loop = divjitter.Loop.from_components(250e6, 100e-6, 12.1e3, 30.7e-12, 2.36e-12, 28)
    assert loop.bandwidth() == pytest.approx(2.50e6, rel=0.01)
    assert abs(loop.transfer(1.0)) == pytest.approx(28, rel=1e-6)


def test_slow_divider_noise_passes_whole():
    # Noise far below the loop bandwidth reaches the output unscaled.
    sigma = divjitter.output_jitter(1e-12, EXAMPLE_LOOP, 20e3)
    assert sigma * 1e12 == pytest.approx(1, rel=0.002)


def test_band_limits_cut_output_jitter():
    whole = divjitter.output_jitter(1e-12, EXAMPLE_LOOP, 50e6)
    upper = divjitter.output_jitter(1e-12, EXAMPLE_LOOP, 50e6, low=25e6, high=50e6)
    lower = divjitter.output_jitter(1e-12, EXAMPLE_LOOP, 50e6, low=0.0, high=25e6)
    assert upper < lower < whole
    assert (upper ** 2 + lower ** 2) / whole ** 2 == pytest.approx(1, rel=1e-4)


# ----------------------------------------------------------------------------
# Sinc transfer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("period, low, high", [
    (625e-12, 1e4, 1e11),
    (625e-12, 1e4, 2.4e9),
    (1.25e-9, 1e3, 7.7e9),
])
def test_sinc_integral_known_answer(period, low, high):
    expected = (sinc_squared_primitive(high * period) - sinc_squared_primitive(low * period)) / period
    assert divjitter.sinc_integral(period, low, high) == pytest.approx(expected, rel=1e-4)


def test_sinc_integral_tends_to_half_over_period():
    assert divjitter.sinc_integral(625e-12, 1e-3, 1e13) == pytest.approx(0.5 / 625e-12, rel=1e-3)


def test_stage_variance_matches_corrected_closed_form():
    latch = flat_latch()
    period = 625e-12
    high = latch.frequency[-1]
    variance = divjitter.stage_variance(latch, period, low=1e3, high=high)

    # The lumped one-sided density holds both outputs, so it is 4 Sn0.
    u = math.pi * high * period
    k_factor = 2 * (sici(2 * u)[0] - math.sin(u) ** 2 / u)
    density_two_sided = 1.5e-11 ** 2 / 4
    expected = divjitter.closed_form_variance(density_two_sided, k_factor, latch.td, latch.i0)
    assert variance / expected == pytest.approx(1, rel=0.01)


def test_stage_variance_white_noise_ignores_period():
    latch = flat_latch()
    short = divjitter.stage_variance(latch, 625e-12)
    long = divjitter.stage_variance(latch, 1.25e-9)
    assert short / long == pytest.approx(1, rel=0.01)


def test_kick_near_crossing_weighs_more_than_before_edge():
    # Weight 1 + tau / (RQ CQ) over [-2 td, td]: the track half holds
    # (1.5^3 - 1) / 3 of the squared weight, the hold half 1 / 3.
    track_only = divjitter.stage_variance(flat_latch(hold_density=1e-15), 625e-12)
    hold_only = divjitter.stage_variance(
        flat_latch(track_density=(1e-15, 1e-15), hold_density=1.5e-11), 625e-12)
    assert track_only / hold_only == pytest.approx(2.375, rel=0.02)


def test_noise_at_crossing_counts_more_than_at_settled_state():
    # Noise power falling linearly from the crossing (tau = td) to the
    # settled state (tau = 0) against the reverse: 0.896 / 0.6875.
    at_crossing = divjitter.stage_variance(
        flat_latch(hold_density=1e-15, track_density=(1.5e-11, 1e-15)), 625e-12)
    at_settled = divjitter.stage_variance(
        flat_latch(hold_density=1e-15, track_density=(1e-15, 1.5e-11)), 625e-12)
    assert at_crossing / at_settled == pytest.approx(1.303, rel=0.02)


def test_budget_sums_stages_and_samples_at_reference_rate():
    # A loop far wider than the band passes all of the divider jitter that
    # lies between 10 kHz and half the reference frequency.
    latch = flat_latch()
    wide = divjitter.Loop.from_components(250e6, 1.0, 12.1e3, 30.7e-12, 2.36e-12, 28)
    budget = divjitter.divider_budget(latch, wide)
    stages = [divjitter.stage_variance(latch, period) for period in (2 / 2.8e9, 4 / 2.8e9)]
    assert budget.divider_sigma ** 2 / sum(stages) == pytest.approx(1, rel=1e-9)
    passed = budget.output_sigma / budget.divider_sigma
    assert passed == pytest.approx(1, rel=0.01)


# ----------------------------------------------------------------------------
# Noise files
# ----------------------------------------------------------------------------

def test_reads_settled_track_point():
    point = divjitter.read_noise_file(CASES / "track_settled.txt")
    assert point.vdiff == pytest.approx(0.35)
    assert not point.hold
    assert point.density[0] * 1e11 == pytest.approx(1.5)
    capacitance = divjitter.fit_capacitance(point.frequency, point.impedance, point.impedance[0])
    assert capacitance * 1e15 == pytest.approx(30, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("absent.txt",              "does not exist"),
    ("empty.txt",               "empty"),
    ("garbled.txt",             "not numbers"),
    ("no_impedance.txt",        "zq"),
    ("nan_density.txt",         "not finite"),
    ("frequency_backwards.txt", "does not rise"),
    ("vd_changing.txt",         "vd and holding must be constant"),
    ("holding_changing.txt",    "vd and holding must be constant"),
])
def test_missing_or_inconsistent_noise_file_raises(case, message):
    with pytest.raises(divjitter.NoiseFileError, match=message):
        divjitter.read_noise_file(CASES / case)


def test_latch_that_did_not_hold_raises(tmp_path):
    write_point_set(tmp_path)
    write_point(tmp_path / "div_noise_04.txt", 1.5e-11, 0.01, True)
    points = [divjitter.read_noise_file(path) for path in sorted(tmp_path.iterdir())]
    with pytest.raises(divjitter.NoiseFileError, match="not holding"):
        divjitter.build_latch(points)


def test_latch_holding_either_state_gives_same_budget(tmp_path):
    write_point_set(tmp_path)
    points = [divjitter.read_noise_file(path) for path in sorted(tmp_path.iterdir())]
    high = divjitter.build_latch(points)
    write_point(tmp_path / "div_noise_04.txt", 1.5e-11, -0.35, True)
    points = [divjitter.read_noise_file(path) for path in sorted(tmp_path.iterdir())]
    low = divjitter.build_latch(points)
    assert divjitter.stage_variance(low, 625e-12) / divjitter.stage_variance(high, 625e-12) \
        == pytest.approx(1, rel=1e-9)


def test_latch_parameters_from_files(tmp_path):
    write_point_set(tmp_path)
    points = [divjitter.read_noise_file(path) for path in divjitter.expand_paths([tmp_path])]
    latch = divjitter.build_latch(points)
    assert latch.rq == pytest.approx(1000.0, rel=1e-6)
    assert latch.cq * 1e15 == pytest.approx(30, rel=0.01)
    assert latch.i0 * 1e6 == pytest.approx(350, rel=1e-6)
    assert latch.td * 1e12 == pytest.approx(15, rel=0.01)


# ----------------------------------------------------------------------------
# Kick check
# ----------------------------------------------------------------------------

def write_kick_set(folder, latch, sign=1.0, charge=0.5e-15, edges=((2.5e-9, 1.0),)):
    """Ramps crossing at each edge, moved by its gain times the model weight.

    Two edges give a rising and a falling crossing (a tent).
    """
    time = np.arange(2.4003e-9, 2.65e-9, 1e-12)
    slope = 2 * latch.i0 / latch.cq

    def write(path, shifts, names, extra):
        ramps = [(-1) ** index * slope * (time - crossing - shift)
                 for index, ((crossing, _), shift) in enumerate(zip(edges, shifts))]
        vf = np.min(ramps, axis=0)
        with open(path, "w") as handle:
            handle.write(" time " + " ".join(names) + "\n")
            for t, v in zip(time, vf):
                handle.write(f" {t:.10e} {v:.10e}" + "".join(f" {x:.10e}" for x in extra) + "\n")

    write(folder / "div_kick_ref.txt", [0.0] * len(edges), ["vf"], [])
    kick_times = np.arange(edges[0][0] - 59e-12, edges[-1][0] + 20e-12, 2e-12)
    for index, kick_at in enumerate(kick_times, start=1):
        shifts = [sign * gain * charge / (2 * latch.i0)
                  * float(latch.weight(kick_at - (crossing - latch.td)))
                  for crossing, gain in edges]
        write(folder / f"div_kick_{index:02d}.txt", shifts, ["vf", "kick_at", "charge"],
              [kick_at, charge])


def test_kick_check_of_model_weight_gives_one(tmp_path):
    latch = flat_latch()
    write_kick_set(tmp_path, latch)
    check = divjitter.kick_check(divjitter.read_kick_set(tmp_path), latch)
    assert check.ratio == pytest.approx(1, rel=0.02)


def test_kick_check_ignores_direction_of_shift(tmp_path):
    latch = flat_latch()
    write_kick_set(tmp_path, latch, sign=-1.0)
    check = divjitter.kick_check(divjitter.read_kick_set(tmp_path), latch)
    assert check.ratio == pytest.approx(1, rel=0.02)


def test_kick_check_catches_doubled_sensitivity(tmp_path):
    latch = flat_latch()
    write_kick_set(tmp_path, latch, charge=0.5e-15)
    doubled = divjitter.Latch(**{**latch.__dict__, "i0": latch.i0 / 2})
    check = divjitter.kick_check(divjitter.read_kick_set(tmp_path), doubled)
    assert check.ratio == pytest.approx(0.25, rel=0.02)


@pytest.mark.parametrize("edges", [
    ((2.50e-9, 1.0), (2.56e-9, 0.5)),
    ((2.50e-9, 0.5), (2.56e-9, 1.0)),
], ids=["larger_first", "larger_last"])
def test_kick_check_takes_edge_moved_most(tmp_path, edges):
    latch = flat_latch()
    write_kick_set(tmp_path, latch, edges=edges)
    check = divjitter.kick_check(divjitter.read_kick_set(tmp_path), latch)
    assert check.ratio == pytest.approx(1, rel=0.02)


def test_kick_files_without_reference_raise(tmp_path):
    latch = flat_latch()
    write_kick_set(tmp_path, latch)
    (tmp_path / "div_kick_ref.txt").unlink()
    with pytest.raises(divjitter.NoiseFileError, match="div_kick_ref"):
        divjitter.read_kick_set(tmp_path)


def test_folder_without_kicks_raises(tmp_path):
    write_point_set(tmp_path)
    with pytest.raises(divjitter.NoiseFileError, match="no kick set"):
        divjitter.read_kick_set(tmp_path)


def test_absent_kick_folder_raises(tmp_path):
    with pytest.raises(divjitter.NoiseFileError, match="does not exist"):
        divjitter.read_kick_set(tmp_path / "absent")


def test_kick_file_with_nan_raises(tmp_path):
    write_kick_set(tmp_path, flat_latch())
    path = tmp_path / "div_kick_05.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " nan " + " ".join(lines[100].split()[2:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(divjitter.NoiseFileError, match="not finite"):
        divjitter.read_kick_set(tmp_path)


def test_kick_file_with_time_backwards_raises(tmp_path):
    write_kick_set(tmp_path, flat_latch())
    path = tmp_path / "div_kick_05.txt"
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(divjitter.NoiseFileError, match="does not rise"):
        divjitter.read_kick_set(tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def nominal_loop_fraction(low, high):
    """Share of white jitter power up to high that the nominal loop passes.

    F(s) is written as the filter's impedance, independent of the module's
    pole-zero form.
    """
    kvco, icp, r, c1, c2, n = 250e6, 100e-6, 12.1e3, 30.7e-12, 2.36e-12, 28
    kp = icp / (2 * math.pi)
    ko = 2 * math.pi * kvco

    def passed(f):
        s = 2j * math.pi * f
        impedance = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
        forward = kp * ko * impedance
        return abs(forward / (n * s + forward)) ** 2

    value, _ = integrate.quad(passed, low, high, points=[2.5e5, 2.5e6, 2.5e7], limit=500)
    return value / high


def white_budget_fs(density, rq, cq, swing, sweep_high):
    """Closed-form stage jitter of both stages at N = 28, through the nominal loop."""
    td = rq * cq / 2
    i0 = swing / rq
    variance = 0.0
    for period in (2 / 2.8e9, 4 / 2.8e9):
        u = math.pi * sweep_high * period
        k_factor = 2 * (sici(2 * u)[0] - math.sin(u) ** 2 / u)
        variance += divjitter.closed_form_variance(density ** 2 / 4, k_factor, td, i0)
    return math.sqrt(variance * nominal_loop_fraction(10e3, 50e6)) * 1e15


def test_nominal_loop_passes_documented_share():
    assert nominal_loop_fraction(10e3, 50e6) * 100 == pytest.approx(6.8, abs=0.05)


@pytest.mark.parametrize("gain", [1.0, 1.5])
def test_command_prints_known_figures(tmp_path, capsys, gain):
    write_point_set(tmp_path)
    write_kick_set(tmp_path, flat_latch(), edges=((2.5e-9, gain),))
    assert divjitter.main([str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert sorted(figures) == ["div4_jitter_fs", "div4_jitter_kick_fs", "div_kick_ratio"]

    expected = white_budget_fs(1.5e-11, 1000.0, 30e-15, 0.35, 1e11)
    assert figures["div4_jitter_fs"] / expected == pytest.approx(1, rel=0.02)
    assert figures["div_kick_ratio"] == pytest.approx(gain ** 2, rel=0.03)
    assert figures["div4_jitter_kick_fs"] / (gain * expected) == pytest.approx(1, rel=0.03)


def test_command_fails_without_kick_set(tmp_path, capsys):
    write_point_set(tmp_path)
    assert divjitter.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no kick set" in captured.err


@pytest.mark.parametrize("case, message", [
    ("absent.txt",              "does not exist"),
    ("empty.txt",               "empty"),
    ("garbled.txt",             "not numbers"),
    ("nan_density.txt",         "not finite"),
    ("frequency_backwards.txt", "does not rise"),
    ("vd_changing.txt",         "vd and holding must be constant"),
])
def test_command_fails_on_bad_file(case, message, capsys):
    assert divjitter.main([str(CASES / case)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
