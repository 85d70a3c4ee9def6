# ============================================================================
# test_loopnoise.py   Loop noise transfers and integrated jitter
# ============================================================================
import math

import numpy as np
import pytest

from hoarlo import loopnoise
from hoarlo.loopnoise import Loop, LoopError

ICP  = 100e-6
KVCO = 250e6
N    = 28
R    = 12.1e3
C1   = 30.7e-12


def second_order(zeta):
    """A loop with C2 far too small to matter, and R set for the given damping."""
    omega_n = math.sqrt(ICP * KVCO / (N * C1))
    r = 2 * zeta * omega_n * N / (ICP * KVCO)
    return Loop(ICP, KVCO, r, C1, C1 * 1e-7, N), omega_n


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------

def test_low_pass_is_n_in_band_and_high_pass_one_out_of_band():
    loop = Loop(ICP, KVCO, R, C1, 2.36e-12, N)
    assert abs(loop.low_pass(1e3)) / N == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.high_pass(1e3)) < 1e-3
    assert abs(loop.high_pass(1e9)) == pytest.approx(1.0, abs=1e-3)
    assert abs(loop.low_pass(1e9)) / N < 1e-3


def test_bandwidth_of_a_second_order_loop():
    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) falls to -3 dB at
    # wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    for zeta in (0.5, 1 / math.sqrt(2), 1.0):
        loop, omega_n = second_order(zeta)
        a = 1 + 2 * zeta ** 2
        expected = omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
        assert loop.bandwidth() == pytest.approx(expected, rel=2e-3, abs=0)


def test_bandwidth_follows_loop_gain():
    loop = Loop(ICP, KVCO, R, C1, 2.36e-12, N)
    doubled = Loop(2 * ICP, KVCO, R, C1, 2.36e-12, N)
    assert doubled.bandwidth() > 1.5 * loop.bandwidth()


def test_pump_transfer_in_band():
    loop = Loop(ICP, KVCO, R, C1, 2.36e-12, N)
    assert abs(loop.pump(1e3)) == pytest.approx(2 * math.pi * N / ICP, rel=1e-3, abs=0)


def test_resistor_transfer_out_of_band():
    # far above the loop and with C2 negligible, a voltage at vctrl is FM: 2 pi Kvco / (2 pi f)
    loop, _ = second_order(0.7)
    frequency = 2e8
    assert abs(loop.resistor(frequency)) == pytest.approx(KVCO / frequency, rel=2e-2, abs=0)


def test_loop_values_must_be_positive():
    for values in ((0, KVCO, R, C1, 1e-12, N), (ICP, -KVCO, R, C1, 1e-12, N),
                   (ICP, KVCO, float("nan"), C1, 1e-12, N), (ICP, KVCO, R, C1, None, N)):
        with pytest.raises(LoopError):
            Loop(*values)
    for delay in (-1e-9, float("inf"), None):
        with pytest.raises(LoopError):
            Loop(ICP, KVCO, R, C1, 1e-12, N, 100e6, delay)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_phase_noise_integrates_in_closed_form():
    frequency = np.geomspace(1e3, 1e8, 300)
    level = 1e-12
    carrier = 3.2e9
    expected = math.sqrt(2 * level * (50e6 - 10e3)) / (2 * math.pi * carrier)
    result = loopnoise.integrated_jitter(frequency, np.full(frequency.shape, level), carrier)
    assert result == pytest.approx(expected, rel=1e-9, abs=0)


def test_falling_phase_noise_integrates_in_closed_form():
    frequency = np.geomspace(1e3, 1e8, 57)
    ssb = 1e-9 * (1e6 / frequency) ** 2
    expected = math.sqrt(2 * 1e-9 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert loopnoise.integrated_jitter(frequency, ssb, 3.2e9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_edges_count():
    frequency = np.geomspace(1e3, 1e8, 300)
    ssb = np.full(frequency.shape, 1e-12)
    narrow = loopnoise.integrated_jitter(frequency, ssb, 3.2e9, 10e3, 12.5e6)
    wide = loopnoise.integrated_jitter(frequency, ssb, 3.2e9, 10e3, 50e6)
    assert wide / narrow == pytest.approx(math.sqrt((50e6 - 10e3) / (12.5e6 - 10e3)), rel=1e-9, abs=0)


def test_sampled_edge_noise_gives_back_its_jitter():
    sigma = 150e-15
    fref = 100e6
    frequency = np.geomspace(1.0, fref / 2, 400)
    ssb = loopnoise.sampled_edge_noise(frequency, sigma, fref)
    result = loopnoise.integrated_jitter(frequency, ssb, fref, 1.0, fref / 2)
    assert result == pytest.approx(sigma, rel=1e-6, abs=0)


def test_garbled_spectrum_raises():
    frequency = np.geomspace(1e3, 1e8, 10)
    good = np.full(10, 1e-12)
    cases = [
        (frequency[::-1], good),
        (frequency, np.where(np.arange(10) == 4, np.nan, good)),
        (frequency, np.where(np.arange(10) == 4, -1e-12, good)),
        (frequency[:5], good),
        (np.geomspace(1e5, 1e8, 10), good),
    ]
    for points, values in cases:
        with pytest.raises(LoopError):
            loopnoise.integrated_jitter(points, values, 3.2e9)


# ----------------------------------------------------------------------------
# Gated pump noise
# ----------------------------------------------------------------------------

def test_gated_flat_noise_is_duty_times_density():
    source = np.geomspace(1e3, 1e10, 50)
    density = np.full(source.shape, 4e-23)
    offsets = np.array([1e4, 1e6, 3e7])
    result = loopnoise.gated_noise(offsets, source, density, 0.05, 100e6)
    assert result == pytest.approx(np.full(3, 0.05 * 4e-23), rel=1e-3, abs=0)


def test_gated_slow_noise_is_duty_squared():
    # flicker far above a negligible floor: the baseband term duty^2 S dominates
    source = np.geomspace(1e3, 1e10, 200)
    density = 1e-30 + 1e-18 * 1e3 / source
    result = loopnoise.gated_noise(np.array([1e4]), source, density, 0.05, 100e6)
    assert result[0] == pytest.approx(0.05 ** 2 * 1e-19, rel=1e-2, abs=0)
    wider = loopnoise.gated_noise(np.array([1e4]), source, density, 0.1, 100e6)
    assert wider[0] / result[0] == pytest.approx(4.0, rel=1e-2, abs=0)


def test_gated_noise_rejects_bad_input():
    source = np.geomspace(1e3, 1e10, 20)
    density = np.full(source.shape, 1e-23)
    with pytest.raises(LoopError):
        loopnoise.gated_noise(np.array([1e4]), source, density, 1.5, 100e6)
    with pytest.raises(LoopError):
        loopnoise.gated_noise(np.array([1e2]), source, density, 0.05, 100e6)
    with pytest.raises(LoopError):
        loopnoise.gated_noise(np.array([1e4]), source[::-1], density, 0.05, 100e6)
    with pytest.raises(LoopError):
        loopnoise.gated_noise(np.array([1e4]), source, -density, 0.05, 100e6)
