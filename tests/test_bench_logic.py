# ============================================================================
# test_bench_logic.py   Output parsing of the logic bench
# ============================================================================
import sys
from pathlib import Path

import pytest

from hoarlo.bench import logic
from hoarlo.bench.logic import LogicBenchError

CASES = Path(__file__).parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
# Outputs are built from the reader's own case list, so that each bad one
# differs from a good run in one way only.

def loop_output(failing=None, model_failures=0, drop=(), extra=(), failures=None, cases_run=None):
    failing = failing or {}
    lines = []
    for name in logic.CASES:
        if name in drop:
            continue
        lines.append(f"case {name}: FAIL {failing[name]}" if name in failing else f"case {name}: pass")
    lines += [f"case {name}: pass" for name in extra]
    if cases_run is None:
        cases_run = len(lines)
    if failures is None:
        failures = len(failing) + model_failures
    lines += [f"# cases run = {cases_run}, checks made = 545",
              f"# model assertion failures = {model_failures}",
              f"logic.failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_pass():
    failures, failing, checks = logic.parse_loop(loop_output())
    assert failures == 0
    assert failing == {}
    assert checks == 545


def test_three_failures_named():
    reasons = {"lock_count_phase2": "no lock in mode 3 (last count 257)",
               "reenable_stale": "lock 27.38 us after the enable write"}
    failures, failing, _ = logic.parse_loop(loop_output(reasons, model_failures=1))
    assert failures == 3
    assert failing == reasons


def test_case_list_of_the_bench():
    assert len(logic.CASES) == len(set(logic.CASES)) == 48
    assert "relock_3_to_0" in logic.CASES and "relock_0_to_0" not in logic.CASES


@pytest.mark.parametrize("name", ["lor_bias_wait", "cold_start_mode0", "modulus_changes"])
def test_missing_case_raises(name):
    with pytest.raises(LogicBenchError, match=name):
        logic.parse_loop(loop_output(drop=(name,)))


def test_unknown_case_raises():
    with pytest.raises(LogicBenchError, match="lock_window_plus3"):
        logic.parse_loop(loop_output(extra=("lock_window_plus3",)))


def test_case_count_disagrees_raises():
    with pytest.raises(LogicBenchError, match="counted 47"):
        logic.parse_loop(loop_output(cases_run=47))


def bad_output(name):
    good = loop_output()
    if name == "garbled_figure":
        return good.replace("logic.failures = 0", "logic.failures = O")
    if name == "garbled_case":
        return good.replace("case relock_0_to_1: pass", "case relock_0_to_1: FAIL")
    if name == "garbled_count":
        return good.replace("checks made = 545", "checks made = many")
    if name == "uncounted":
        return loop_output({"relock_0_to_1": "no lock within 10 us"}, failures=0)
    if name == "no_figure":
        return good.replace("logic.failures = 0\n", "")
    if name == "no_count":
        return good.replace("# cases run = 48, checks made = 545\n", "")
    if name == "no_model_count":
        return good.replace("# model assertion failures = 0\n", "")
    if name == "fatal":
        return good + "FATAL: tb_hoarlo.sv:129: tb_hoarlo: still running after 150000 bench cycles\n"
    if name == "empty":
        return ""
    raise ValueError(name)


@pytest.mark.parametrize("name", ["garbled_figure", "garbled_case", "garbled_count", "uncounted",
                                  "no_figure", "no_count", "no_model_count", "fatal", "empty"])
def test_bad_loop_output_raises(name):
    with pytest.raises(LogicBenchError):
        logic.parse_loop(bad_output(name))


def test_case_reported_twice_raises():
    doubled = loop_output().replace("case relock_0_to_1: pass",
                                    "case relock_0_to_1: pass\ncase relock_0_to_1: pass")
    with pytest.raises(LogicBenchError):
        logic.parse_loop(doubled)


def test_figure_printed_twice_raises():
    with pytest.raises(LogicBenchError):
        logic.parse_loop(loop_output() + "logic.failures = 0\n")


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_counts():
    assert logic.parse_reset(text("reset_pass.txt")) == 0
    assert logic.parse_reset(text("reset_two.txt")) == 2


@pytest.mark.parametrize("name", ["reset_garbled.txt", "missing.txt", "fatal.txt"])
def test_bad_reset_output_raises(name):
    with pytest.raises(LogicBenchError):
        logic.parse_reset(text(name))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_non_zero_exit_raises(tmp_path):
    command = [sys.executable, "-c", "print('logic.failures = 0'); raise SystemExit(1)"]
    with pytest.raises(LogicBenchError):
        logic.run_logged(command, tmp_path, "exit.log")
    assert "logic.failures = 0" in (tmp_path / "exit.log").read_text()


def test_zero_exit_returns_output(tmp_path):
    command = [sys.executable, "-c", "print('logic.failures = 2')"]
    assert logic.run_logged(command, tmp_path, "run.log").strip() == "logic.failures = 2"


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(LogicBenchError):
        logic.compile_bench(tmp_path, "broken", [broken])


# ----------------------------------------------------------------------------
# Model known answers and parameter faults
# ----------------------------------------------------------------------------
CHECK_SOURCES = ("rtl/*.sv", "model/hoarlo_*.sv", "model/tb_model_check.sv")


@pytest.fixture(scope="module")
def model_check(tmp_path_factory):
    work = tmp_path_factory.mktemp("model_check")
    files = logic.source_files(CHECK_SOURCES)
    program = work / "tb_model_check.vvp"
    logic.run_logged(["iverilog", "-g2012", "-s", "tb_model_check", "-o", str(program),
                      *map(str, files)], work, "compile.log")
    return work, program


def run_check(model_check, params, drift=None):
    work, program = model_check
    extra = [] if drift is None else [f"+drift_params={drift}"]
    return logic.run_logged(["vvp", "-n", str(program), f"+params={params}", *extra], work, "check.log")


def drift_table(lines, scale=0.95):
    """The parameter file with every ring frequency scaled, as a ring table of the other temperature end."""
    rows = []
    for line in lines:
        words = line.split()
        if words[:1] == ["ring"]:
            line = f"ring {words[1]} {words[2]} {float(words[3]) * scale:.7e}"
        rows.append(line)
    return rows


def test_model_known_answers(model_check, tmp_path):
    drift = tmp_path / "drift.params"
    drift.write_text("\n".join(drift_table(logic.PARAMS.read_text().splitlines())) + "\n")
    output = run_check(model_check, logic.PARAMS, drift)
    checks = [line for line in output.splitlines() if line.startswith("check ")]
    assert len(checks) >= 15
    assert all(line.endswith(": pass") for line in checks), checks
    assert "model_check.failures = 0" in output.splitlines()


def faulty(name):
    text = logic.PARAMS.read_text().splitlines()
    if name == "missing_key":
        return [line for line in text if not line.startswith("lpf_r ")]
    if name == "garbled_value":
        return [line.replace("30.7e-12", "3O.7e-12") for line in text]
    if name == "unknown_key":
        return text + ["lpf_c3        1.0e-12"]
    if name == "one_ring_row":
        rows = [line for line in text if line.split()[:2] == ["ring", "5"]]
        return [line for line in text if line not in rows[1:]]
    if name == "repeated_code":
        return text + ["icp  8   32.0e-6   32.0e-6"]
    raise ValueError(name)


@pytest.mark.parametrize("name", ["missing_key", "garbled_value", "unknown_key", "one_ring_row",
                                  "repeated_code"])
def test_faulty_params_stop_the_model(model_check, tmp_path, name):
    params = tmp_path / f"{name}.params"
    params.write_text("\n".join(faulty(name)) + "\n")
    with pytest.raises(LogicBenchError):
        run_check(model_check, params)
    assert "hoarlo_params:" in (model_check[0] / "check.log").read_text()


def test_model_check_needs_the_drift_table(model_check):
    output = run_check(model_check, logic.PARAMS)
    assert "check ring_drift_share: FAIL no drift table given (+drift_params=FILE)" in output.splitlines()
    assert "model_check.failures = 1" in output.splitlines()


def test_drift_table_on_other_rows_stops_the_model(model_check, tmp_path):
    text = logic.PARAMS.read_text().splitlines()
    rows = [line for line in text if line.split()[:2] == ["ring", "5"]]
    drift = tmp_path / "drift.params"
    drift.write_text("\n".join(drift_table([line for line in text if line != rows[-1]])) + "\n")
    with pytest.raises(LogicBenchError):
        run_check(model_check, logic.PARAMS, drift)
    assert "band 5 has other ring rows" in (model_check[0] / "check.log").read_text()
