# ============================================================================
# logic.py   Logic bench and reset test in Icarus
# ============================================================================
"""Both testbenches bound their own runs by counts of clock cycles, so no
time-out is set here."""

import argparse
import datetime
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from hoarlo import modelfit
from hoarlo.bench import ngspice
from hoarlo.modelfit import ModelFitError

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
CORNERS     = ("typical", "slow")
PARAMS      = {corner: ROOT / "benches" / "logic" / f"{corner}.params" for corner in CORNERS}
SOURCE_DIRS = ("spice", "rtl", "model", "hoarlo")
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


def run_corners(work, rtl, model):
    """tb_hoarlo on each corner's parameter file; {corner: (failures, failing, checks)}."""
    program = compile_bench(work, "tb_hoarlo", [*rtl, *model, LOOP_BENCH])
    results = {}
    for corner, params in PARAMS.items():
        if not params.is_file():
            raise LogicBenchError(f"{params} is missing")
        text = run_logged(["vvp", "-n", str(program), f"+params={params}"], work, f"tb_hoarlo_{corner}.log")
        try:
            results[corner] = parse_loop(text)
        except LogicBenchError as error:
            raise LogicBenchError(f"{corner}: {error}") from error
    return results


# ----------------------------------------------------------------------------
# Parameter files from the model bench
# ----------------------------------------------------------------------------

def checkout_state(root=ROOT):
    """Short commit of the checkout, and the source folders that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCE_DIRS], cwd=root,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise LogicBenchError(f"git gives no commit: {error}") from error
    folders = sorted({line[3:].split("/", 1)[0] for line in changed.splitlines() if len(line) > 3})
    return commit, folders


def take_params(source, corner, command, commit, changed=(), day=None, target=None):
    """Write the logic bench's file of corner from a model bench's parameter file."""
    if corner not in PARAMS:
        raise LogicBenchError(f"no parameter file of the logic bench for corner {corner}")
    try:
        params = modelfit.read_params(source)
    except ModelFitError as error:
        raise LogicBenchError(f"model bench parameters: {error}") from error
    if params.scalars["corner"] != corner:
        raise LogicBenchError(f"{source} holds corner {params.scalars['corner']}, not {corner}")
    target = Path(target or PARAMS[corner])
    day = day or datetime.date.today().isoformat()
    state = f"commit {commit}" + (f" with changes in {', '.join(changed)}" if changed else "")
    rule = "# " + "=" * 76
    head = [rule, f"# {target.name}   Model parameters of the logic bench, {corner} corner", rule,
            "# Generated by make logic-params from the model bench's fit at this corner",
            f"# ({command}), on {state}, {day}.", "# Regenerate it the same way rather than editing it."]
    body = Path(source).read_text().splitlines()
    if params.start:
        head += ["# The ring's start rows are kept as comments (note Ring start after vco_en in",
                 "# the model). A cold start on them can end in a failed calibration, and",
                 "# tb_hoarlo then waits for a count that the failed state never makes."]
        body = [f"# {line}" if line.split()[:1] == ["start"] else line for line in body]
    target.write_text("\n".join([*head, "#", *body]) + "\n")
    return target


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
    parser.add_argument("--take", metavar="PARAMS", type=Path,
                        help="write the corner's parameter file of the bench from a model bench's file, and run nothing")
    parser.add_argument("--corner", choices=CORNERS, help="corner of --take")
    parser.add_argument("--command", default="signoff sim signoff/hoarlo.toml model",
                        help="command that made the file of --take")
    args = parser.parse_args(argv)

    if args.take:
        try:
            if not args.corner:
                raise LogicBenchError("--take needs --corner")
            commit, changed = checkout_state()
            print(f"wrote {take_params(args.take, args.corner, args.command, commit, changed)}")
        except (LogicBenchError, OSError) as error:
            print(f"logic parameters not written: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic bench failed: environment variable SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        rtl = source_files(RTL)
        model = source_files(MODEL)
        results = run_corners(work, rtl, model)
        reset_text = run_bench(work, "tb_reset", [*rtl, RESET_BENCH])
        unknown = parse_reset(reset_text)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = sum(result[0] for result in results.values())
    checks = sum(result[2] for result in results.values())
    for corner, (count, failing, made) in results.items():
        for name, reason in failing.items():
            print(f"# {corner}: case {name} failed: {reason}", file=sys.stderr)
        print(f"# {corner}: {len(CASES)} cases, {made} checks, {count} failures", file=sys.stderr)
    print(f"# Icarus CPU time {cpu_seconds():.1f} s", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(CASES) * len(results)}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    if args.strict and (failures or unknown):
        print(f"logic checks failed: {failures} failures, {unknown} unknown outputs", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
