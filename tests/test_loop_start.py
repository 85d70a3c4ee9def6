# ============================================================================
# test_loop_start.py   Start values of the loop bench's whole-loop decks
# ============================================================================
import pytest

from hoarlo.bench.loop import start_ready, start_values
from hoarlo.bench.ngspice import BenchError

# the layout of ngspice's wrnodev file
NODES = """* Intermediate Transient Solution
* Circuit: hoarlo loop start0
* Recorded at simulation time: 1e-12
.ic v(vdda) = 2.5
.ic v(ready) = 1.2
.ic v(xpll.vctrl) = 1.3428
.ic v(xpll.c1top) = 1.3428
.ic v(xpll.xbias.ne2) = 0.0551
.ic v(xpll.vcop) = -0.002
"""


def write(tmp_path, text):
    path = tmp_path / "start.nodes"
    path.write_text(text)
    return path


def test_values_become_nodesets_without_held_nodes(tmp_path):
    lines = start_values(write(tmp_path, NODES))
    assert lines == (".nodeset v(vdda)=2.5", ".nodeset v(ready)=1.2",
                     ".nodeset v(xpll.xbias.ne2)=0.0551", ".nodeset v(xpll.vcop)=-0.002")


def test_held_nodes_are_the_callers(tmp_path):
    lines = start_values(write(tmp_path, NODES), held=("vdda",))
    assert ".nodeset v(vdda)=2.5" not in lines
    assert ".nodeset v(xpll.vctrl)=1.3428" in lines


def test_missing_file_raises(tmp_path):
    with pytest.raises(BenchError):
        start_values(tmp_path / "none.nodes")


@pytest.mark.parametrize("line", [".ic v(ready) = high", ".ic v(ready) 1.2",
                                  "v(ready) = 1.2", ".ic v(ready) = nan"])
def test_garbled_line_raises(tmp_path, line):
    with pytest.raises(BenchError):
        start_values(write(tmp_path, NODES + line + "\n"))


def test_file_without_values_raises(tmp_path):
    with pytest.raises(BenchError):
        start_values(write(tmp_path, "* Intermediate Transient Solution\n"))


@pytest.mark.parametrize("ready, high", [(1.2, True), (0.05, False), (0.7, True), (0.5, False)])
def test_ready_against_half_the_supply(ready, high):
    values = (".nodeset v(vdda)=2.5", f".nodeset v(ready)={ready}", ".nodeset v(vbg)=1.2")
    assert start_ready(values, 1.2) is high


def test_ready_reads_its_own_node_not_a_similar_name():
    values = (".nodeset v(xpll.ready)=1.2", ".nodeset v(ready)=0.01")
    assert start_ready(values, 1.2) is False


def test_values_without_ready_raise():
    with pytest.raises(BenchError):
        start_ready((".nodeset v(vdda)=2.5",), 1.2)
