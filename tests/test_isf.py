# ============================================================================
# test_isf.py   Ring impulse sensitivity from kick sets
# ============================================================================
import math

import numpy as np
import pytest

from hoarlo import isf
from hoarlo.isf import KickError

PERIOD = 312.5e-12
CHARGE = 1e-15
START  = 2.5e-9


def sensitivity(phase):
    """A made-up h(x) in rad/C, with a dc term and two harmonics."""
    return 1e13 * (0.1 + np.cos(phase - 0.6) + 0.3 * np.sin(2 * phase))


def synthetic_kicks(count=24, charge=CHARGE, sign=1.0, spacing=5):
    """Crossings of a clean ring and of one kicked with charge at spread phases."""
    phases = 2 * math.pi * ((np.arange(count) * 0.37) % 1.0)
    times = START + (np.arange(count) * spacing + phases / (2 * math.pi)) * PERIOD
    shifts = sign * sensitivity(phases) * charge
    reference = np.arange(0, 2 * (START / PERIOD + (count + 2) * spacing)) * PERIOD / 2
    kicked = reference.copy()
    for time, shift in zip(times, shifts):
        # an advance moves every later crossing earlier
        kicked[reference > time] -= shift / (2 * math.pi) * PERIOD
    return reference, kicked, times, phases


def fitted(reference, kicked, times, charge=CHARGE):
    shifts = isf.kick_shifts(reference, kicked, times, PERIOD, 2.25 * PERIOD, 0.25 * PERIOD)
    rises = reference[::2]
    phases = isf.kick_phases(times, rises, PERIOD)
    return isf.fit_sensitivity(phases, shifts / charge, harmonics=3), shifts


# ----------------------------------------------------------------------------
# Kick set
# ----------------------------------------------------------------------------

def test_sensitivity_from_a_synthetic_kick_set():
    reference, kicked, times, phases = synthetic_kicks()
    fit, shifts = fitted(reference, kicked, times)
    assert shifts == pytest.approx(sensitivity(phases) * CHARGE, rel=1e-6, abs=0)
    grid = np.linspace(0, 2 * math.pi, 50)
    assert fit(grid) == pytest.approx(sensitivity(grid), rel=1e-6, abs=1e7)
    assert fit.dc == pytest.approx(1e12, rel=1e-6, abs=0)
    expected_rms = 1e13 * math.sqrt(0.1 ** 2 + 0.5 + 0.5 * 0.3 ** 2)
    assert fit.rms == pytest.approx(expected_rms, rel=1e-6, abs=0)


def test_charge_and_sign_show_in_the_fit():
    reference, kicked, times, _ = synthetic_kicks(charge=2 * CHARGE)
    doubled, _ = fitted(reference, kicked, times)
    assert doubled.rms == pytest.approx(2 * fitted(*synthetic_kicks()[:3])[0].rms, rel=1e-6, abs=0)

    reference, kicked, times, _ = synthetic_kicks(sign=-1.0)
    swapped, _ = fitted(reference, kicked, times)
    assert swapped.dc == pytest.approx(-1e12, rel=1e-6, abs=0)
    assert swapped(0.6) == pytest.approx(-float(sensitivity(np.array(0.6))), rel=1e-6, abs=0)


def test_kick_phases_follow_the_last_rising_edge():
    rises = np.array([0.0, 1.05, 2.1]) * PERIOD
    times = np.array([0.25, 1.5, 2.75]) * PERIOD
    expected = 2 * math.pi * np.array([0.25, 0.45, 0.65])
    assert isf.kick_phases(times, rises, PERIOD) == pytest.approx(expected, rel=1e-9, abs=0)


def test_kick_set_faults_raise():
    reference, kicked, times, phases = synthetic_kicks()
    with pytest.raises(KickError):
        isf.kick_shifts(reference, kicked, times[:2], PERIOD, 2.25 * PERIOD, 0.25 * PERIOD)
    with pytest.raises(KickError):
        isf.kick_shifts(reference, np.array([]), times, PERIOD, 2.25 * PERIOD, 0.25 * PERIOD)
    with pytest.raises(KickError):
        isf.kick_shifts(reference, kicked, times, PERIOD, 3.9 * PERIOD, 0.25 * PERIOD)
    with pytest.raises(KickError):
        isf.kick_shifts(reference, np.delete(kicked, 34), times, PERIOD, 2.25 * PERIOD, 0.25 * PERIOD)
    with pytest.raises(KickError):
        isf.kick_phases(times, reference[::2] + 10 * PERIOD, PERIOD)
    with pytest.raises(KickError):
        isf.fit_sensitivity(np.zeros(10), np.ones(10), harmonics=3)
    with pytest.raises(KickError):
        isf.fit_sensitivity(phases[:6], np.ones(6), harmonics=3)
    with pytest.raises(KickError):
        isf.fit_sensitivity(phases, np.where(np.arange(phases.size) == 3, np.nan, 1.0), harmonics=3)


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def test_white_weight_of_a_cosine():
    phases = 2 * math.pi * np.arange(12) / 12
    assert isf.white_weight(np.cos(phases), np.full(12, 3.0)) == pytest.approx(1.5, rel=1e-9, abs=0)
    with pytest.raises(KickError):
        isf.white_weight(np.cos(phases), np.full(11, 3.0))


def test_flicker_weight_is_coherent_over_the_cycle():
    phases = 2 * math.pi * np.arange(12) / 12
    constant = np.full((12, 1), 4.0)
    assert isf.flicker_weight(np.cos(phases), constant) == pytest.approx(0.0, abs=1e-12)
    assert isf.flicker_weight(1 + np.cos(phases), constant) == pytest.approx(4.0, rel=1e-9, abs=0)
    # two devices add in power
    assert isf.flicker_weight(np.ones(12), np.full((12, 2), 4.0)) == pytest.approx(8.0, rel=1e-9, abs=0)
    with pytest.raises(KickError):
        isf.flicker_weight(np.ones(12), -constant)
    with pytest.raises(KickError):
        isf.flicker_weight(np.ones(12), np.full((11, 1), 4.0))


def test_phase_noise_of_white_current():
    # Gamma_rms^2 S / (2 q^2 (2 pi f)^2) at 1 MHz
    expected = 0.5 * 1e-22 / (2 * (100e-15) ** 2 * (2 * math.pi * 1e6) ** 2)
    assert isf.phase_noise(1e6, math.sqrt(0.5), 1e-22, 100e-15) == pytest.approx(expected, rel=1e-9, abs=0)
    white = 0.5 * 1e-22 / (100e-15) ** 2
    assert isf.ring_phase_noise(1e6, white, 0.0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert isf.ring_phase_noise(1e5, white, 0.0) == pytest.approx(100 * expected, rel=1e-9, abs=0)


def test_ring_flicker_corner():
    white = 1e5
    at_corner = isf.ring_phase_noise(2e3, white, white * 2e3)
    assert at_corner == pytest.approx(2 * isf.ring_phase_noise(2e3, white, 0.0), rel=1e-9, abs=0)


def test_frequency_noise():
    # 100 Hz/rtHz of white FM is 0.5 * 1e4 / f^2 in L(f)
    assert isf.frequency_noise(1e6, 1e4) == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert isf.frequency_noise(1e5, 1e4) == pytest.approx(5e-7, rel=1e-9, abs=0)
