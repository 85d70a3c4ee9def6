# ============================================================================
# test_loop_main.py   Loop bench's chains run side by side
# ============================================================================
import threading

import numpy as np
import pytest

from hoarlo.bench import loop
from hoarlo.bench.loop import Chain, Preset, RunCost, Setup
from hoarlo.bench.ngspice import BenchError

STEP = np.linspace(-500e-12, -200e-12, 10)

SHORT = {"start_error_ps": 0.3, "count_min": 32, "count_max": 32, "count_ok": 1,
         "first_error_ps": -511.0, "last_error_ps": -230.0, "c1top_mv": -4.7,
         "correction_ok": 1, "ring_drift_mhz": -0.15, "drift_window_ns": 10.0,
         "step_cost_ms": 29.0}
SETTLED = {"locked": 1, "static_phase_ps": -3.9, "spread_ps": 3.0, "drift_ps": -1.1,
           "settle_ns": 622.5, "count_ok": 1, "start_error_ps": -13.7, "step_cost_ms": 18.0}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """main with every simulation replaced; the two chains must meet at a barrier."""
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path)
    meeting = threading.Barrier(2, timeout=5)
    monkeypatch.setattr(loop, "environment_setup", lambda: setup)
    monkeypatch.setattr(loop, "fit_oscillator",
                        lambda setup, preset, costs: Preset(band=5, vctrl=1.25, kvco=480e6, icp=15))
    monkeypatch.setattr(loop, "model_agreement", lambda setup, preset, lock, traces: 6.5)

    def settling_chain(setup, preset, traces, stop):
        meeting.wait()
        traces["settling_"] = STEP * 0.98
        return dict(SETTLED), [RunCost("settling_loop", 600.0, 100)]

    def transistor_chain(setup, preset, run, traces, stop):
        meeting.wait()
        traces["short_"] = STEP
        return Chain(setup, preset, "lock", dict(SHORT), [RunCost("short_leadin", 300.0, 10)],
                     [RunCost("short_loop", 720.0, 100)])

    monkeypatch.setattr(loop, "settling_chain", settling_chain)
    monkeypatch.setattr(loop, "transistor_chain", transistor_chain)


def test_split_run_meets_both_chains_and_prints_each_cost(bench, capsys):
    assert loop.main(["--run", "split"]) == 0
    out = capsys.readouterr().out
    assert "locked = 1" in out
    assert "step_error_pct = 6.5000" in out
    assert "settling_cpu_minutes = 10.000" in out
    assert "leadin_cpu_minutes = 5.000" in out
    assert "short_cpu_minutes = 12.000" in out
    assert "short_correction_error_pct = 2.0000" in out


def test_failed_chain_fails_the_bench(bench, monkeypatch, capsys):
    def failing(setup, preset, run, traces, stop):
        raise BenchError("no operating point of the deck")

    monkeypatch.setattr(loop, "transistor_chain", failing)
    monkeypatch.setattr(loop, "settling_chain",
                        lambda setup, preset, traces, stop: (dict(SETTLED), []))
    assert loop.main(["--run", "split"]) == 1
    assert "no operating point" in capsys.readouterr().err
