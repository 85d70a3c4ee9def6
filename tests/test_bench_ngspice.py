# ============================================================================
# test_bench_ngspice.py   Batch runner of the command benches
# ============================================================================
import dataclasses
import os
import sys
import threading

import pytest

from hoarlo.bench import loop, ngspice

GOOD = """* good
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
echo "done"
.endc
.end
"""

# a subcircuit that is never defined
BAD = """* bad
v1 a 0 dc 1
x1 a 0 nosuchcell
.control
set num_threads=1
op
.endc
.end
"""


def test_clean_run_returns_log(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(GOOD)
    text = ngspice.run(deck, tmp_path)
    assert "done" in text
    assert (tmp_path / "good.log").is_file()


def test_failed_run_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(BAD)
    with pytest.raises(ngspice.BenchError):
        ngspice.run(deck, tmp_path)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(ngspice.BenchError):
        ngspice.run(tmp_path / "missing.sp", tmp_path)


# ----------------------------------------------------------------------------
# Failures that ngspice reports with exit status 0
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    """An ngspice stand-in on PATH that prints log and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 4.1e-09",
                                  "Error: no such vector v(fb_clk)",
                                  "tran simulation(s) aborted",
                                  "Warning: singular matrix:  check node xpll.vctrl"])
def test_failure_in_log_with_status_zero_raises(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, f"Circuit: loop\n{line}\nAccepted timepoints = 10")
    deck = tmp_path / "loop.sp"
    deck.write_text(GOOD)
    with pytest.raises(ngspice.BenchError, match="reported"):
        ngspice.run(deck, tmp_path)


def test_clean_log_with_status_zero_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: loop\nAccepted timepoints = 10")
    deck = tmp_path / "loop.sp"
    deck.write_text(GOOD)
    assert "Accepted timepoints" in ngspice.run(deck, tmp_path)


def test_status_not_zero_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: loop", status=1)
    deck = tmp_path / "loop.sp"
    deck.write_text(GOOD)
    with pytest.raises(ngspice.BenchError, match="exited"):
        ngspice.run(deck, tmp_path)


# ----------------------------------------------------------------------------
# CPU time of each thread's runs
# ----------------------------------------------------------------------------
BURN = "import time\nend = time.process_time() + {}\nwhile time.process_time() < end: pass\n"


def burn(seconds, work, results, key):
    before = ngspice.thread_cpu()
    ngspice.run_logged([sys.executable, "-c", BURN.format(seconds)], work, f"{key}.log")
    results[key] = ngspice.thread_cpu() - before


@pytest.mark.parametrize("first, second", [(0.6, 0.05), (0.05, 0.6)])
def test_runs_side_by_side_see_their_own_cpu(tmp_path, first, second):
    results = {}
    threads = [threading.Thread(target=burn, args=(seconds, tmp_path, results, key))
               for key, seconds in (("first", first), ("second", second))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results["first"] == pytest.approx(first, abs=0.15)
    assert results["second"] == pytest.approx(second, abs=0.15)


def test_failed_command_is_costed_and_raises(tmp_path):
    before = ngspice.thread_cpu()
    with pytest.raises(ngspice.BenchError, match="exited with 3"):
        ngspice.run_logged([sys.executable, "-c", BURN.format(0.3) + "raise SystemExit(3)"],
                           tmp_path, "fail.log")
    assert ngspice.thread_cpu() - before == pytest.approx(0.3, abs=0.15)


# ----------------------------------------------------------------------------
# Nodes held by .ic during the operating point
# ----------------------------------------------------------------------------

def held(first):
    return {"v(vctrl)": [first, first + 0.01, first + 0.02]}


def test_held_node_at_its_value_passes():
    assert ngspice.check_held(held(1.1555), "v(vctrl)", 1.1555, "deck") == pytest.approx(1.1555)


@pytest.mark.parametrize("first", [0.5421, 1.7689, 1.1555 + 0.002, 1.1555 - 0.002])
def test_held_node_elsewhere_raises(first):
    with pytest.raises(ngspice.BenchError):
        ngspice.check_held(held(first), "v(vctrl)", 1.1555, "deck")


def test_held_node_within_tolerance_passes():
    ngspice.check_held(held(1.1555 + 0.0005), "v(vctrl)", 1.1555, "deck")


def test_only_the_first_sample_is_judged():
    # the loop moves vctrl after time zero, and that is not a fault
    ngspice.check_held({"v(vctrl)": [1.1555, 0.9, 1.6]}, "v(vctrl)", 1.1555, "deck")


@pytest.mark.parametrize("columns", [{}, {"v(c1top)": [1.1555]}, None, {"v(vctrl)": [float("nan")]}])
def test_missing_or_garbled_held_node_raises(columns):
    with pytest.raises(ngspice.BenchError):
        ngspice.check_held(columns, "v(vctrl)", 1.1555, "deck")


# ----------------------------------------------------------------------------
# Cells of the netlist
# ----------------------------------------------------------------------------
def test_check_cells_passes_a_netlist_with_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hoarlo_pfd a b\n.ends\n  .SUBCKT hoarlo_cp c d\n.ends\n")
    ngspice.check_cells(netlist, ("hoarlo_pfd", "hoarlo_cp"))


def test_check_cells_names_the_missing_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hoarlo_pfd_copy a b\n.ends\n* .subckt hoarlo_cp c d\n")
    with pytest.raises(ngspice.BenchError, match="hoarlo_pfd"):
        ngspice.check_cells(netlist, ("hoarlo_pfd",))
    with pytest.raises(ngspice.BenchError, match="hoarlo_cp"):
        ngspice.check_cells(netlist, ("hoarlo_cp",))


def test_check_cells_without_a_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        ngspice.check_cells(tmp_path / "missing.spice", ("hoarlo_pfd",))


# ----------------------------------------------------------------------------
# Setup from the bench environment
# ----------------------------------------------------------------------------
def bench_environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text("* header\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt hoarlo_bias a b\n.ends\n")
    for name, value in (("SIGNOFF_CORNER", "slow"), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_VDDA", "2.375"),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(folder))):
        monkeypatch.setenv(name, value)
    return header, netlist


def test_environment_gives_the_setup(monkeypatch, tmp_path):
    header, netlist = bench_environment(monkeypatch, tmp_path)
    setup = ngspice.environment_setup(("hoarlo_bias",), folder="jitter")
    assert setup == ngspice.Setup("slow", 1.14, 2.375, header, netlist, tmp_path / "jitter")
    assert setup.work.is_dir()
    assert ngspice.environment_setup().work == tmp_path
    assert setup.moved(tmp_path / "model") == ngspice.Setup("slow", 1.14, 2.375, header, netlist,
                                                            tmp_path / "model")


def test_environment_fills_a_larger_setup(monkeypatch, tmp_path):
    @dataclasses.dataclass
    class Larger(ngspice.Setup):
        aids: set = dataclasses.field(default_factory=set)

    bench_environment(monkeypatch, tmp_path)
    setup = ngspice.environment_setup(kind=Larger, aids={"vco"})
    assert (setup.corner, setup.vdda, setup.aids) == ("slow", 2.375, {"vco"})
    assert type(setup.moved(tmp_path)) is ngspice.Setup


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDA", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_environment_without_a_variable_raises(monkeypatch, tmp_path, name):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(ngspice.BenchError, match=name):
        ngspice.environment_setup()


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "one"), ("SIGNOFF_VDDA", ""),
                                         ("SIGNOFF_HEADER", "missing.spice"),
                                         ("SIGNOFF_NETLIST", "missing.spice")])
def test_environment_with_a_bad_value_raises(monkeypatch, tmp_path, name, value):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv(name, value)
    with pytest.raises(ngspice.BenchError):
        ngspice.environment_setup()


def test_environment_without_a_cell_raises(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    with pytest.raises(ngspice.BenchError, match="hoarlo_cp"):
        ngspice.environment_setup(("hoarlo_bias", "hoarlo_cp"))


def test_loop_bench_setup_from_the_environment(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    setup = loop.environment_setup()
    assert isinstance(setup, loop.Setup)
    assert (setup.vdd, setup.vdda, setup.aids, setup.work) == (1.14, 2.375, set(), tmp_path)
    assert all((tmp_path / name).is_file() for name in loop.SNAPSHOT)
    monkeypatch.setenv("SIGNOFF_CORNER", "hot")
    with pytest.raises(ngspice.BenchError, match="hot"):
        loop.environment_setup()
