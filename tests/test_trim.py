# ============================================================================
# test_trim.py   Pump-current trim law against known counts
# ============================================================================
from dataclasses import replace

import numpy as np
import pytest

from hoarlo import trim
from hoarlo.bench import loop
from hoarlo.bench.loop import Preset, Setup
from hoarlo.bench.ngspice import BenchError


def test_count_difference_of_a_known_rise():
    # 343 MHz between the taps: 500 cycles of 10 ns, div4_clk at a quarter
    assert trim.count_difference(3.0e9, 3.343e9) == 429
    assert trim.count_difference(3.343e9, 3.0e9) == -429


@pytest.mark.parametrize("modulus, dcount, code", [(8, 429, 13), (5, 429, 8), (8, 215, 26),
                                                   (8, 10, 63), (5, 10000, 1)])
def test_trim_law_known_codes(modulus, dcount, code):
    assert trim.trim_law(modulus, dcount, 700) == code


@pytest.mark.parametrize("dcount", [0, -429])
def test_trim_law_refuses_a_count_that_does_not_rise(dcount):
    with pytest.raises(trim.TrimError):
        trim.trim_law(8, dcount, 700)


def test_trim_constant_from_the_rtl_and_a_file_without_it(tmp_path):
    assert trim.trim_constant() == 700
    source = tmp_path / "ctrl.sv"
    source.write_text("localparam logic [15:0] KTRIM_RESET = 16'd781;\n")
    assert trim.trim_constant(source) == 781
    source.write_text("localparam logic [15:0] KTRIM = 16'd781;\n")
    with pytest.raises(trim.TrimError):
        trim.trim_constant(source)


def fake_probes(frequency):
    """probe() replaced by a line in vctrl; records the vctrl of each probe."""
    seen = []

    def probe(setup, preset, vctrl, name, costs, stop=None):
        seen.append((name, vctrl, stop))
        return loop.Probe(vctrl, frequency(vctrl), np.array([]), np.array([]), np.array([]))
    return probe, seen


@pytest.mark.parametrize("kvco", [490e6, 245e6])
def test_fit_takes_the_logic_code_from_the_preset_taps(monkeypatch, tmp_path, kvco):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path)
    probe, seen = fake_probes(lambda vctrl: 3.2e9 + kvco * (vctrl - 1.25))
    monkeypatch.setattr(loop, "probe", probe)
    preset = loop.fit_oscillator(setup, replace(loop.PRESETS["typical"], band=6), [])
    taps = {name: vctrl for name, vctrl, _ in seen if name.startswith("tap")}
    assert taps == {"taplow": trim.PRESET_LOW, "taphigh": trim.PRESET_HIGH}
    dcount = round(kvco * 0.7 * 500 / 100e6 / 4)
    assert preset.icp == round(700 * 8 / dcount)
    assert preset.vctrl == pytest.approx(1.25, abs=1e-6)
    assert all(stop == loop.TAP_PROBE_STOP for name, _, stop in seen if name.startswith("tap"))


def test_fit_fails_on_a_ring_that_falls_between_the_taps(monkeypatch, tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path)
    # rising near the lock point, falling over the taps' span
    probe, _ = fake_probes(lambda vctrl: 3.2e9 + 490e6 * (vctrl - 1.25) - 5e9 * (vctrl - 1.25) ** 3)
    monkeypatch.setattr(loop, "probe", probe)
    with pytest.raises(BenchError, match="count difference"):
        loop.fit_oscillator(setup, replace(loop.PRESETS["typical"], band=6), [])
