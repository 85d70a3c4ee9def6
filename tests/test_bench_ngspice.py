# ============================================================================
# test_bench_ngspice.py   Batch runner of the command benches
# ============================================================================
import pytest

from hoarlo.bench import ngspice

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
