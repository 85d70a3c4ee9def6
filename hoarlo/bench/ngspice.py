# ============================================================================
# ngspice.py   Set-up and batch ngspice runs of the command benches
# ============================================================================
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

# ngspice exits 0 after some of these, so its log is read as well
FAILURES = (r"timestep too small", r"simulation\(s\) aborted", r"^\s*error", r"could not find",
            r"unknown subckt", r"no such vector", r"singular matrix")


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


class HoldError(BenchError):
    """A deck's operating point did not hold a node at its initial condition."""


@dataclass
class Setup:
    corner: str
    vdd: float
    vdda: float
    header: Path
    netlist: Path
    work: Path

    def moved(self, work):
        """The same corner and netlists, with the decks in work."""
        return Setup(self.corner, self.vdd, self.vdda, Path(self.header), Path(self.netlist), Path(work))


# CPU seconds of the children that each thread has run
_usage = threading.local()


def thread_cpu():
    """CPU seconds of the child processes run and reaped by this thread so far.

    Unlike the process's RUSAGE_CHILDREN, it holds only this thread's runs,
    so runs made side by side each see their own cost.
    """
    return getattr(_usage, "cpu", 0.0)


def call(command, work, handle):
    """Run command in work with its output to handle; return its exit code."""
    process = subprocess.Popen(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _usage.cpu = thread_cpu() + usage.ru_utime + usage.ru_stime
    return process.returncode


def run(deck, work):
    """Run one deck in batch mode in work; return its log text, or raise."""
    log = work / f"{deck.stem}.log"
    with open(log, "w") as handle:
        code = call(["ngspice", "-b", deck.name], work, handle)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck.name}, see {log}")
    for pattern in FAILURES:
        match = re.search(pattern, text, flags=re.I | re.M)
        if match:
            raise BenchError(f"ngspice reported '{match.group(0).strip()}' on {deck.name}, see {log}")
    return text


def run_logged(command, work, log_name, error=BenchError):
    """Run command in work with its output in log_name; return the output, or raise error."""
    log = work / log_name
    with open(log, "w") as handle:
        code = call(command, work, handle)
    text = log.read_text(errors="replace")
    if code != 0:
        raise error(f"{Path(command[0]).name} exited with {code}, see {log}")
    return text


def check_cells(netlist, cells):
    """Raise unless the cell netlist defines every cell of cells."""
    text = netlist.read_text(errors="replace")
    for cell in cells:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, flags=re.I | re.M):
            raise BenchError(f"the cell netlist holds no {cell}")


def environment_setup(cells=(), folder=None, kind=Setup, **extra):
    """A kind of Setup from a signoff bench's environment, run in SIGNOFF_DIR or in folder under it.

    The netlist must define every cell of cells, and extra goes to kind's
    own fields.
    """
    try:
        setup = kind(
            corner=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vdda=float(os.environ["SIGNOFF_VDDA"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            work=Path(os.environ["SIGNOFF_DIR"]) / (folder or ""),
            **extra,
        )
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set") from error
    except ValueError as error:
        raise BenchError(f"a supply in the environment is not a number: {error}") from error
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    check_cells(setup.netlist, cells)
    setup.work.mkdir(parents=True, exist_ok=True)
    return setup


# A node set by .ic is held only while ngspice's own operating-point methods
# solve; when they all fail, its transient fallback ("Transient op") may end
# with the node elsewhere. It did so in the loop bench at slow: vctrl 0.542 V
# against an .ic value of 1.1555 V, and the probe ran at 2.847 GHz.
HELD_TOLERANCE = 1e-3


def check_held(columns, name, value, deck, tolerance=HELD_TOLERANCE):
    """Raise unless the first sample of vector name is the value it was held at."""
    if not isinstance(columns, dict) or name not in columns:
        raise BenchError(f"{deck} wrote no vector {name}")
    start = float(columns[name][0])
    if not abs(start - value) <= tolerance:
        raise HoldError(f"{deck}: {name} starts at {start:.4f} V, not at its initial "
                         f"condition of {value:.4f} V; the operating point did not hold it")
    return start
