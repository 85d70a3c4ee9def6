# ============================================================================
# test_push.py   Supply pushing deck against a known oscillator
# ============================================================================
import re
from pathlib import Path

import pytest

from hoarlo.bench import ngspice
from hoarlo.bench.ngspice import BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "push.sp"
STANDIN = ROOT / "tests" / "cases" / "push" / "standin.sp"
STARTUP = ROOT / "tests" / "cases" / "push" / "startup.sp"

# a ring that grows from 1.3e-4 of its swing, 2% fast while small
START = {"growth": 0.8e-9, "rise": 0.1e-9, "chirp": 0.02}


def control_block():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
    if not match:
        raise AssertionError(f"{BENCH} holds no .control block")
    return match.group(0)


def run_deck(tmp_path, fsix, gain, pushing, swing=0.2, vdda=2.5, vdd=1.2, standin=STANDIN, **start):
    deck = tmp_path / "push.sp"
    extra = "".join(f".param {name}={value}\n" for name, value in start.items())
    deck.write_text(
        "push deck on the stand-in oscillator\n"
        f".param vdda={vdda} vdd={vdd}\n"
        f".param fsix={fsix} gain={gain} pushing={pushing} swing={swing}\n"
        + extra
        + standin.read_text()
        + ".option method=trap\n"
        + control_block()
        + ".end\n")
    log = ngspice.run(deck, tmp_path)
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_falling_pushing_and_gain(tmp_path):
    figures = run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=-350e6)
    assert figures["band"] == 6
    assert figures["f_ghz"] == pytest.approx(3.2, rel=3e-4)
    assert figures["vctrl_v"] == pytest.approx(1.25 + 30e6 / 500e6, abs=2e-3)
    assert figures["kvco_mhz_v"] == pytest.approx(500, rel=2e-3)
    assert figures["pushing_mhz_v"] == pytest.approx(-350, rel=2e-3)
    assert figures["f_low_supply_ghz"] > figures["f_high_supply_ghz"]
    assert figures["pushing_ratio"] == pytest.approx(-0.7, rel=3e-3)


def test_rising_pushing(tmp_path):
    figures = run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=120e6)
    assert figures["pushing_mhz_v"] == pytest.approx(120, rel=5e-3)
    assert figures["f_high_supply_ghz"] > figures["f_low_supply_ghz"]


def test_band_search_and_secant(tmp_path):
    # band 11 nearest at vmid, and a gain well away from the search's guess
    figures = run_deck(tmp_path, fsix=3.9e9, gain=300e6, pushing=-200e6, vdda=2.625, vdd=1.26)
    assert figures["band"] == 11
    assert figures["f_ghz"] == pytest.approx(3.2, rel=3e-4)
    assert figures["kvco_mhz_v"] == pytest.approx(300, rel=2e-3)
    assert figures["pushing_mhz_v"] == pytest.approx(-200, rel=3e-3)


def test_slow_band(tmp_path):
    figures = run_deck(tmp_path, fsix=2.69e9, gain=450e6, pushing=-300e6, vdda=2.375, vdd=1.14)
    assert figures["band"] == 2
    assert figures["pushing_mhz_v"] == pytest.approx(-300, rel=3e-3)


def test_window_starts_by_swing(tmp_path):
    # Two extra crossings in the high-supply run only. A window counted from
    # the start then times that run from the ring's third to sixth rising
    # crossing, 0.18% fast, and gave -224.5 MHz/V.
    figures = run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=-350e6,
                       standin=STARTUP, glitch=1e-3, **START)
    assert figures["band"] == 6
    assert figures["vctrl_v"] == pytest.approx(1.25 + 30e6 / 500e6, abs=2e-3)
    assert figures["kvco_mhz_v"] == pytest.approx(500, rel=2e-3)
    assert figures["pushing_mhz_v"] == pytest.approx(-350, rel=2e-3)


def test_window_starts_by_swing_rising(tmp_path):
    figures = run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=120e6,
                       standin=STARTUP, glitch=1e-3, **START)
    assert figures["pushing_mhz_v"] == pytest.approx(120, rel=5e-3)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_stopped_oscillator_fails(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=-350e6, swing=0)


def test_falling_gain_fails(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, fsix=3.17e9, gain=-500e6, pushing=-350e6)


def test_point_outside_window_fails(tmp_path):
    # 3.2 GHz lies 2% from band 6 at vmid, and 5 MHz/V cannot reach it
    with pytest.raises(BenchError):
        run_deck(tmp_path, fsix=3.136e9, gain=5e6, pushing=-350e6)


def test_faster_than_step_limit_fails(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, fsix=20e9, gain=500e6, pushing=-350e6)


def test_swing_still_growing_fails(tmp_path):
    # past 0.1 V within the first run, but still growing at the longest stop time
    with pytest.raises(BenchError):
        run_deck(tmp_path, fsix=3.17e9, gain=500e6, pushing=-350e6, standin=STARTUP,
                 glitch=0, growth=4e-9, rise=1e-9, chirp=0)
    log = (tmp_path / "push.log").read_text()
    assert "run 3 lacks five rising crossings after its swing level" in log
