# ============================================================================
# logic.py   Logic bench and reset test in Icarus
# ============================================================================
"""Both testbenches bound their own runs by counts of clock cycles, so no
time-out is set here."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

from hoarlo.bench import ngspice

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
PARAMS      = ROOT / "benches" / "logic" / "typical.params"
RTL         = ("rtl/*.sv",)
MODEL       = ("model/hoarlo_*.sv",)
LOOP_BENCH  = ROOT / "benches" / "logic" / "tb_hoarlo.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"

CASE_LINE   = re.compile(r"case (\w+): (?:pass|FAIL (.+))")
FIGURE_LINE = re.compile(r"logic\.(\w+) = (\d+)")
MODEL_LINE  = re.compile(r"# model assertion failures = (\d+)")
COUNT_LINE  = re.compile(r"# cases run = (\d+), checks made = (\d+)")

# ----------------------------------------------------------------------------
# Cases of tb_hoarlo, in the order it runs them
# ----------------------------------------------------------------------------
RELOCK_ORDER = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)

CASES = (
    *(f"cold_start_mode{mode}" for mode in range(4)),
    *(f"relock_{before}_to_{after}" for before, after in zip(RELOCK_ORDER, RELOCK_ORDER[1:])),
    "registers_rw",
    "overrides",
    *(f"lock_count_phase{phase}" for phase in range(8)),
    "lock_window_plus1",
    "lock_window_minus1",
    "lock_window_plus2",
    "lock_window_minus2",
    "lor_bias_wait",
    "lor_acquisition",
    "loss_of_reference",
    "loss_of_reference_count",
    "loss_of_lock_hold",
    "registers_w1c",
    "loss_of_lock_recal",
    "calibration_interrupted",
    "stored_band_drift",
    "stale_codes",
    "stale_after_calibration",
    "reenable_stored",
    "reenable_stale",
    "cal_fail_band",
    "cal_fail_kvco",
    "late_ready",
    "ready_drop",
    "modulus_changes",
)


class LogicBenchError(RuntimeError):
    """A testbench that did not build, did not finish or printed no usable result."""


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def source_files(patterns):
    files = []
    for pattern in patterns:
        found = sorted(ROOT.glob(pattern))
        if not found:
            raise LogicBenchError(f"no source matches {pattern}")
        files += found
    return files


def run_logged(command, work, log_name):
    """Run command in work with its output in log_name; return the output, or raise."""
    return ngspice.run_logged(command, work, log_name, LogicBenchError)


def compile_bench(work, name, files):
    program = work / f"{name}.vvp"
    if program.exists():
        program.unlink()
    run_logged(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(program), *map(str, files)], work,
               f"{name}_compile.log")
    if not program.is_file():
        raise LogicBenchError(f"iverilog wrote no {program.name}")
    return program


def run_bench(work, name, files, plusargs=()):
    program = compile_bench(work, name, files)
    return run_logged(["vvp", "-n", str(program), *plusargs], work, f"{name}.log")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def figures(text, names):
    """Return the logic.NAME figures of text, each printed exactly once, or raise."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FATAL"):
            raise LogicBenchError(f"the testbench stopped: {line}")
        if not line.startswith("logic."):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            raise LogicBenchError(f"garbled figure line '{line}'")
        if match.group(1) in found:
            raise LogicBenchError(f"logic.{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    for name in names:
        if name not in found:
            raise LogicBenchError(f"no logic.{name} line")
    return found


def parse_loop(text):
    """Return the failure count, the failing cases and the count of checks of tb_hoarlo's
    output, or raise. Every case of CASES must have run, once."""
    failures = figures(text, ("failures",))["failures"]

    cases = {}
    model_counts = []
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise LogicBenchError(f"garbled case line '{line}'")
            if match.group(1) in cases:
                raise LogicBenchError(f"case {match.group(1)} reported twice")
            cases[match.group(1)] = match.group(2)
        elif line.startswith("# model assertion failures"):
            match = MODEL_LINE.fullmatch(line)
            if not match:
                raise LogicBenchError(f"garbled line '{line}'")
            model_counts.append(int(match.group(1)))
        elif line.startswith("# cases run"):
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise LogicBenchError(f"garbled line '{line}'")
            counts.append((int(match.group(1)), int(match.group(2))))

    if not cases:
        raise LogicBenchError("no case was reported")
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise LogicBenchError(f"{len(missing)} cases did not run: {', '.join(missing)}")
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise LogicBenchError(f"cases not in the bench's list: {', '.join(unknown)}")
    if len(counts) != 1:
        raise LogicBenchError("the count of cases and checks is not printed exactly once")
    if counts[0][0] != len(cases):
        raise LogicBenchError(f"the bench counted {counts[0][0]} cases and reported {len(cases)}")
    if len(model_counts) != 1:
        raise LogicBenchError("the model's assertion count is not printed exactly once")
    failing = {name: reason for name, reason in cases.items() if reason is not None}
    if failures != len(failing) + model_counts[0]:
        raise LogicBenchError(f"logic.failures = {failures}, but {len(failing)} cases failed and "
                              f"the model counted {model_counts[0]} assertion failures")
    return failures, failing, counts[0][1]


def parse_reset(text):
    """Return the unknown output count of tb_reset's output, or raise."""
    return figures(text, ("unknown_outputs",))["unknown_outputs"]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.logic")
    parser.add_argument("--strict", action="store_true",
                        help="exit 2 when a case fails or an output is unknown after reset")
    args = parser.parse_args(argv)

    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic bench failed: environment variable SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        if not PARAMS.is_file():
            raise LogicBenchError(f"{PARAMS} is missing")
        rtl = source_files(RTL)
        model = source_files(MODEL)
        loop_text = run_bench(work, "tb_hoarlo", [*rtl, *model, LOOP_BENCH], [f"+params={PARAMS}"])
        failures, failing, checks = parse_loop(loop_text)
        reset_text = run_bench(work, "tb_reset", [*rtl, RESET_BENCH])
        unknown = parse_reset(reset_text)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, reason in failing.items():
        print(f"# case {name} failed: {reason}", file=sys.stderr)
    print(f"# {len(CASES)} cases, {checks} checks", file=sys.stderr)
    print(f"# Icarus CPU time {cpu_seconds():.1f} s", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if args.strict and (failures or unknown):
        print(f"logic checks failed: {failures} failures, {unknown} unknown outputs", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
