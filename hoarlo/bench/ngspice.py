# ============================================================================
# ngspice.py   Batch ngspice runs for the command benches
# ============================================================================
import re
import subprocess

# ngspice exits 0 after some of these, so its log is read as well
FAILURES = (r"timestep too small", r"simulation\(s\) aborted", r"^\s*error", r"could not find",
            r"unknown subckt", r"no such vector", r"singular matrix")


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def run(deck, work):
    """Run one deck in batch mode in work; return its log text, or raise."""
    log = work / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for pattern in FAILURES:
        match = re.search(pattern, text, flags=re.I | re.M)
        if match:
            raise BenchError(f"ngspice reported '{match.group(0).strip()}' on {deck.name}, see {log}")
    return text
