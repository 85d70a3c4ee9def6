# ============================================================================
# test_jitter.py   Jitter bench readers and estimate
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hoarlo import loopnoise
from hoarlo.bench import jitter
from hoarlo.bench.ngspice import BenchError, Setup
from hoarlo.waves import WaveError

CASES = Path(__file__).parent / "cases" / "jitter"


# ----------------------------------------------------------------------------
# Noise files
# ----------------------------------------------------------------------------
# one device with two flicker parts, 3 and 4 nV/rtHz at 1 kHz, and a resistor
NOISE = [
    ("frequency",                         [1e3, 1e4, 1e5]),
    ("onoise_spectrum",                   [5e-9, 2e-9, 1e-9]),
    ("onoise_n.xa.nsg13_hv_nmos",         [4e-9, 1.5e-9, 6e-10]),
    ("onoise_n.xa.nsg13_hv_nmos_flicker", [3e-9, 3e-9 / math.sqrt(10), 3e-10]),
    ("onoise_n.xa.nsg13_hv_nmos_flicker", [4e-9, 4e-9 / math.sqrt(10), 4e-10]),
    ("onoise_n.xr.nr1_body 1/f noise",    [1e-9, 1e-9 / math.sqrt(10), 1e-10]),
]

# broken forms of the NOISE file: (line, replacement), None to drop it
BROKEN = {
    "truncated": [(-2, None), (-1, None)],
    "garbled":   [("\t1.500000000000000e-09", "\t1.5e-09x")],
    "count":     [("No. Variables: 6", "No. Variables: 7")],
}


def write_raw(path, vectors):
    """An ngspice ascii raw file of noise densities, in the layout ngspice writes."""
    points = len(vectors[0][1])
    lines = ["Title: hoarlo jitter case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'voltage-density' if index else f'frequency grid={points}'}"
              for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_file(folder, broken=None):
    """The NOISE file in folder, or one of its BROKEN forms."""
    path = folder / f"noise_{broken or 'good'}.raw"
    write_raw(path, NOISE)
    lines = path.read_text().splitlines()
    for line, replacement in BROKEN.get(broken, []):
        index = line if isinstance(line, int) else lines.index(line)
        lines[index] = replacement
    path.write_text("".join(f"{line}\n" for line in lines if line is not None))
    return path


def test_raw_reader_keeps_every_vector(tmp_path):
    vectors = jitter.read_noise_raw(noise_file(tmp_path))
    names = [name for name, _ in vectors]
    assert names[:2] == ["frequency", "onoise_spectrum"]
    assert names.count("onoise_n.xa.nsg13_hv_nmos_flicker") == 2
    assert names[-1] == "onoise_n.xr.nr1_body 1/f noise"
    assert vectors[0][1] == pytest.approx([1e3, 1e4, 1e5], rel=1e-9, abs=0)
    assert vectors[1][1] == pytest.approx([5e-9, 2e-9, 1e-9], rel=1e-9, abs=0)


def test_flicker_parts_add_in_power_by_device(tmp_path):
    frequency, total, flicker = jitter.noise_vectors(noise_file(tmp_path))
    assert frequency == pytest.approx([1e3, 1e4, 1e5], rel=1e-9, abs=0)
    assert total == pytest.approx([5e-9, 2e-9, 1e-9], rel=1e-9, abs=0)
    assert set(flicker) == {"onoise_n.xa.nsg13_hv_nmos", "onoise_n.xr.nr1_body 1/f noise"}
    # 3 and 4 nV/rtHz from the two flicker sources of one device make 5
    assert flicker["onoise_n.xa.nsg13_hv_nmos"][0] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert flicker["onoise_n.xr.nr1_body 1/f noise"][0] == pytest.approx(1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("broken", sorted(BROKEN))
def test_broken_raw_files_raise(tmp_path, broken):
    with pytest.raises(BenchError):
        jitter.noise_vectors(noise_file(tmp_path, broken))


@pytest.mark.parametrize("path", [CASES / "absent.raw", CASES / "density_negative.txt"])
def test_missing_or_foreign_files_raise(path):
    with pytest.raises(BenchError):
        jitter.noise_vectors(path)


def test_negative_density_raises():
    with pytest.raises(BenchError):
        jitter.density_file(CASES / "density_negative.txt")


def test_garbled_ring_run_raises():
    setup = Setup("typical", 1.2, 2.5, CASES / "none", CASES / "none", CASES)
    with pytest.raises(WaveError):
        jitter.ring_frequency(setup, "ring_garbled")


def test_echoed_values():
    assert jitter.echoed("pump_up_current = 5.5e-05\n", "pump_up_current", "pump") == 5.5e-5
    for text in ("", "pump_up_current = nan\n", "pump_up_current = 5.5e-05x\n"):
        with pytest.raises(BenchError):
            jitter.echoed(text, "pump_up_current", "pump")


def test_ring_noise_weights_from_frozen_points(tmp_path):
    # h = 1e13 (0.5 + cos x) rad/C in every stage, 1 ohm sense resistors
    fit = jitter.isf.Sensitivity(5e12, np.array([1e13, 0.0, 0.0]), np.zeros(3))
    kicks = jitter.KickSet(1 / 3.2e9, [fit] * 3, None, None, None, None)
    phases = 2 * np.pi * np.arange(jitter.FROZEN_POINTS) / jitter.FROZEN_POINTS
    frequency = 3.2e3 * np.sqrt(10) ** np.arange(13)
    white, load, tail = 2e-11, 1e-18, 4e-16
    for index in range(jitter.FROZEN_POINTS):
        switched = 1.0 if index % 6 else 0.1
        for stage in range(3):
            write_raw(tmp_path / f"frozen_{index:02d}_{stage + 1}.raw", [
                ("frequency", frequency),
                ("onoise_spectrum", np.full(13, white)),
                ("onoise_n.xvco.xs1.xrl1.nr1", np.full(13, 1e-12)),
                ("onoise_n.xvco.xs1.xrl1.nr1_body 1/f noise", np.sqrt(load / frequency)),
                ("onoise_n.xvco.xs1.xmt.nsg13_hv_nmos", np.full(13, 1e-12)),
                ("onoise_n.xvco.xs1.xmt.nsg13_hv_nmos_flicker", switched * np.sqrt(tail / frequency)),
            ])
    ring = jitter.ring_noise(tmp_path, phases, kicks, dfdi_tail=6e10)

    # (ip - in) / 2 carries a quarter of the sensed density
    mean_square = 5e12 ** 2 + 0.5 * 1e13 ** 2
    assert ring.white == pytest.approx(3 * mean_square * white ** 2 / 4, rel=1e-9, abs=0)
    assert ring.flicker == pytest.approx(3 * 5e12 ** 2 * load / 4, rel=1e-9, abs=0)
    # the whole tail current reaches one output where the pair is switched
    assert ring.tail == pytest.approx(3 * 6e10 ** 2 * tail, rel=1e-9, abs=0)

    (tmp_path / "frozen_05_2.raw").unlink()
    with pytest.raises(BenchError):
        jitter.ring_noise(tmp_path, phases, kicks, dfdi_tail=6e10)


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def test_kicks_carry_their_charge_into_the_p_node():
    period = 1 / 3.2e9
    times, stages = jitter.kick_plan(period)
    lines = jitter.kick_lines(times, stages, 1e-15)
    assert len(lines) == jitter.KICK_STAGES
    for line, (positive, negative) in zip(lines, jitter.RING_NODES):
        name, out_of, into, *_ = line.split()
        # a SPICE current source drives its current out of its second node
        assert (out_of, into) == (negative, positive)
        numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
        points = np.array(numbers).reshape(-1, 2)
        assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(
            1e-15 * jitter.KICK_PHASES, rel=1e-3, abs=0)


def test_kick_plan_spreads_over_the_cycle():
    period = 1 / 3.2e9
    times, stages = jitter.kick_plan(period)
    assert 20 <= times.size <= 50
    assert np.all(np.diff(times) > (jitter.KICK_SETTLE + jitter.KICK_GUARD) * period)
    for stage in range(jitter.KICK_STAGES):
        phases = np.sort(((times[stages == stage] - jitter.KICK_START) / period) % 1.0)
        assert np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))) < 0.2


def test_pulse_widths():
    time = np.linspace(0, 20e-9, 20001)
    values = np.where((time % 10e-9 > 2e-9) & (time % 10e-9 < 2.5e-9), 1.2, 0.0)
    assert jitter.pulse_widths(time, values, 0.6) == pytest.approx([0.5e-9, 0.5e-9], abs=2e-12)


def test_filter_fit_recovers_its_values():
    frequency = np.geomspace(1e3, 1e9, 61)
    impedance = jitter.filter_impedance(frequency, 12.1e3, 30.7e-12, 2.7e-12)
    r, c1, c2 = jitter.fit_filter(frequency, impedance)
    assert (r, c1, c2) == pytest.approx((12.1e3, 30.7e-12, 2.7e-12), rel=1e-4, abs=0)


def test_filter_fit_rejects_another_network():
    frequency = np.geomspace(1e3, 1e9, 61)
    s = 2j * np.pi * frequency
    impedance = 12.1e3 / (1 + s * 12.1e3 * 30e-12)
    with pytest.raises(BenchError):
        jitter.fit_filter(frequency, impedance)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def test_reference_noise_is_the_stated_assumption():
    assert 10 * math.log10(jitter.reference_noise(1e4)) == pytest.approx(jitter.REF_10K_DBC, abs=1e-6)
    assert 10 * math.log10(jitter.reference_noise(50e6)) == pytest.approx(jitter.REF_FLOOR_DBC, abs=0.1)
    assert (jitter.REF_FLOOR_DBC, jitter.REF_10K_DBC) == (-150.0, -130.0)


def synthetic(white=0.0, dfdv=0.0, pump=0.0, resistor=0.0, receiver=0.0, divider=0.0):
    point = jitter.RingPoint(band=6, vctrl=1.3, kvco=500e6, dfdv_ib=dfdv, ib_vco=0.93, dfdi_tail=0.0)
    ring = jitter.RingNoise(white, 0.0, 0.0, [1e13] * 3, [0.0] * 3, [])
    frequency = np.geomspace(1e3, 1e10, 36)
    return jitter.Measured(
        point=point, ring=ring, kicks=None,
        bias_frequency=frequency, bias_density=np.full(frequency.shape, 1e-15),
        pump=jitter.Pump(50e-6, frequency, np.full(frequency.shape, pump)),
        reset=0.5e-9, filter=jitter.Filter(12e3, 30e-12, 2.5e-12, resistor),
        receiver_sigma=receiver, divider_sigma=divider, icp_code=13)


def loop_of(measured):
    return loopnoise.Loop(measured.pump.icp, measured.point.kvco, measured.filter.r,
                          measured.filter.c1, measured.filter.c2, 32)


def test_ring_and_bias_are_high_passed_fm():
    measured = synthetic(white=1.5e5, dfdv=2e9)
    loop = loop_of(measured)
    frequency = np.array([1e5, 1e6, 4e7])
    ssb = jitter.spectra(measured, loop, frequency)
    high_pass = np.abs(loop.high_pass(frequency)) ** 2
    assert ssb["ring"] == pytest.approx(1.5e5 / (2 * (2 * np.pi * frequency) ** 2) * high_pass, rel=1e-9, abs=0)
    assert ssb["bias"] == pytest.approx(0.5 * 4e18 * 1e-15 / frequency ** 2 * high_pass, rel=1e-9, abs=0)


def test_pump_noise_in_band():
    measured = synthetic(pump=1e-22)
    loop = loop_of(measured)
    ssb = jitter.spectra(measured, loop, np.array([1e4]))
    duty = 0.5e-9 * 100e6
    expected = 0.5 * duty * 1e-22 * (2 * np.pi * 32 / 50e-6) ** 2
    assert ssb["pump"][0] == pytest.approx(expected, rel=1e-3, abs=0)


def test_sources_add_in_power():
    measured = synthetic(white=1.5e5, dfdv=2e9, pump=1e-22, resistor=2e-16, receiver=30e-15,
                         divider=100e-15)
    result = jitter.estimate(measured)
    parts = np.array(list(result["sources_ps"].values()))
    assert result["jitter_ps"] == pytest.approx(math.sqrt(np.sum(parts ** 2)), rel=1e-3, abs=0)
    assert set(result["sources_ps"]) == {"ring", "bias", "pump", "resistor", "receiver", "divider",
                                         "reference"}


def test_estimate_takes_the_trimmed_loop():
    measured = synthetic(white=1.5e5)
    base = jitter.estimate(measured)
    slower = jitter.estimate(measured, icp=25e-6)
    assert slower["bandwidth_hz"] < 0.7 * base["bandwidth_hz"]
    assert slower["sources_ps"]["ring"] > base["sources_ps"]["ring"]


def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDA", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert jitter.main([]) == 1
    captured = capsys.readouterr()
    assert "jitter_ps" not in captured.out
    assert "is not set" in captured.err
