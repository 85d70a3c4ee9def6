# ============================================================================
# test_loop_start.py   Start values of the loop bench's decks
# ============================================================================
from dataclasses import replace
from pathlib import Path

import pytest

from hoarlo.bench import loop
from hoarlo.bench.loop import (BIAS_START, START_OFFSETS, OperatingPointError, Preset, Setup,
                               StartTryError, bias_start_lines, bias_values, lock_probe,
                               operating_point_failed, run_ngspice, start_point, start_ready,
                               start_values, started_probe)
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


# ----------------------------------------------------------------------------
# Start-point tries
# ----------------------------------------------------------------------------
def test_bias_start_lines_follow_the_setup(tmp_path):
    setup = Setup("slow", 1.14, 2.375, tmp_path / "h", tmp_path / "n", tmp_path)
    default = bias_start_lines(setup)
    assert len(default) == len(BIAS_START)
    assert "v(xpll.vbg)=1.2" in default[0]
    assert bias_start_lines(replace(setup, start=())) == []
    solved = (".nodeset v(xpll.xbias.ne2)=0.07",)
    assert bias_start_lines(replace(setup, start=solved)) == list(solved)
    assert bias_start_lines(replace(setup, aids={"bias"})) == []


class FakeRuns:
    """Stands in for ngspice: fails the listed (vctrl, guess) tries, else writes a nodes file."""

    def __init__(self, failing, ready=1.14, write=True):
        self.failing = failing
        self.ready = ready
        self.write = write
        self.tries = []

    def __call__(self, setup, deck, stop, costs, vctrl):
        guess = "bias" if setup.start is None else len(setup.start)
        self.tries.append((round(vctrl, 4), guess))
        if (round(vctrl, 4), guess) in self.failing:
            raise BenchError(f"{deck.name}: the operating point did not hold vctrl")
        if self.write:
            (setup.work / f"{deck.stem}.nodes").write_text(
                f".ic v(ready) = {self.ready}\n.ic v(xpll.vctrl) = {vctrl}\n"
                f".ic v(xpll.xbias.ne2) = {vctrl + 1}\n")
        return None, None, None


@pytest.fixture
def loop_setup(tmp_path):
    setup = Setup("slow", 1.14, 2.375, tmp_path / "h", tmp_path / "n", tmp_path)
    return setup, Preset(band=1, vctrl=1.2, kvco=575e6, icp=12)


def test_second_guess_serves_when_the_first_fails(monkeypatch, loop_setup):
    setup, preset = loop_setup
    fake = FakeRuns({(1.2, "bias")})
    monkeypatch.setattr(loop, "run_ngspice", fake)
    found = start_point(setup, preset, [], "settling_")
    assert fake.tries == [(1.2, "bias"), (1.2, 0)]
    assert found.start == (".nodeset v(ready)=1.14", ".nodeset v(xpll.xbias.ne2)=2.2")


def test_every_guess_at_the_lock_point_before_an_offset(monkeypatch, loop_setup):
    setup, preset = loop_setup
    fake = FakeRuns({(1.2, "bias"), (1.2, 0), (1.22, "bias")})
    monkeypatch.setattr(loop, "run_ngspice", fake)
    found = start_point(setup, preset, [])
    assert fake.tries == [(1.2, "bias"), (1.2, 0), (1.22, "bias"), (1.22, 0)]
    assert ".nodeset v(xpll.xbias.ne2)=2.22" in found.start


def test_start_point_keeps_its_guesses_for_the_probes(monkeypatch, loop_setup):
    setup, preset = loop_setup
    monkeypatch.setattr(loop, "run_ngspice", FakeRuns({(1.2, "bias")}))
    solved = (".nodeset v(xpll.xbias.na)=0.55",)
    found = start_point(setup, preset, [], guesses=(solved, None, ()))
    assert found.guesses == (solved, None, ())
    assert found.start[-1] == ".nodeset v(xpll.xbias.ne2)=2.2"


def test_bias_values_keep_only_the_bias_block():
    start = (".nodeset v(ready)=1.14", ".nodeset v(xpll.vbg)=1.2", ".nodeset v(xpll.vcop)=1.9",
             ".nodeset v(xpll.xbias.na)=0.55", ".nodeset v(xpll.xbiasx)=0.3")
    assert bias_values(start) == (".nodeset v(xpll.vbg)=1.2", ".nodeset v(xpll.xbias.na)=0.55")
    with pytest.raises(BenchError, match="no value of the bias block"):
        bias_values((".nodeset v(ready)=1.14",))


def test_no_converged_try_raises(monkeypatch, loop_setup):
    setup, preset = loop_setup
    offsets = [round(preset.vctrl + offset, 4) for offset in START_OFFSETS]
    fake = FakeRuns({(vctrl, guess) for vctrl in offsets for guess in ("bias", 0)})
    monkeypatch.setattr(loop, "run_ngspice", fake)
    costs = []
    with pytest.raises(BenchError, match="no operating point"):
        start_point(setup, preset, costs)
    assert len(fake.tries) == 2 * len(START_OFFSETS)
    assert len(costs) == 2 * len(START_OFFSETS)


def test_start_point_with_ready_low_raises(monkeypatch, loop_setup):
    setup, preset = loop_setup
    monkeypatch.setattr(loop, "run_ngspice", FakeRuns(set(), ready=0.02))
    with pytest.raises(BenchError, match="ready is low"):
        start_point(setup, preset, [])


def test_run_without_nodes_file_raises(monkeypatch, loop_setup):
    setup, preset = loop_setup
    monkeypatch.setattr(loop, "run_ngspice", FakeRuns(set(), write=False))
    with pytest.raises(BenchError, match="no start values"):
        start_point(setup, preset, [])


# ----------------------------------------------------------------------------
# Operating point failures
# ----------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases" / "loop"


def fake_ngspice(log_case, error=None, vctrl=1.1531, steps=3081):
    """Stands in for ngspice.run: copies a log case, writes vctrl's wave, maybe fails."""

    def run(deck, work):
        (work / f"{deck.stem}.log").write_text((CASES / log_case).read_text())
        (work / f"{deck.stem}.txt").write_text(
            f"time v(xpll.vctrl)\n0 {vctrl}\n1e-9 {vctrl}\n2e-9 {vctrl}\n")
        if error:
            raise BenchError(error)
        return f"Accepted timepoints = {steps}\n"

    return run


@pytest.fixture
def deck_setup(tmp_path):
    setup = Setup("slow", 1.14, 2.375, tmp_path / "h", tmp_path / "n", tmp_path)
    deck = tmp_path / "short_probe1.sp"
    deck.write_text("hoarlo loop short_probe1\n")
    return setup, deck


def test_failed_operating_point_is_told_apart(monkeypatch, deck_setup):
    setup, deck = deck_setup
    monkeypatch.setattr(loop.ngspice, "run", fake_ngspice("op_failed.log", "exited with 1"))
    with pytest.raises(OperatingPointError):
        run_ngspice(setup, deck, 2e-9, [], 1.1531)


def test_other_ngspice_failure_is_no_operating_point_error(monkeypatch, deck_setup):
    setup, deck = deck_setup
    monkeypatch.setattr(loop.ngspice, "run", fake_ngspice("op_converged.log", "exited with 1"))
    with pytest.raises(BenchError) as caught:
        run_ngspice(setup, deck, 2e-9, [], 1.1531)
    assert not isinstance(caught.value, OperatingPointError)


@pytest.mark.parametrize("held, wave", [(1.1555, 0.5421), (0.5421, 1.1555)])
def test_vctrl_off_its_preset_is_an_operating_point_error(monkeypatch, deck_setup, held, wave):
    setup, deck = deck_setup
    monkeypatch.setattr(loop.ngspice, "run", fake_ngspice("op_converged.log", vctrl=wave))
    with pytest.raises(OperatingPointError, match="did not hold"):
        run_ngspice(setup, deck, 2e-9, [], held)


def test_held_run_is_costed(monkeypatch, deck_setup):
    setup, deck = deck_setup
    monkeypatch.setattr(loop.ngspice, "run", fake_ngspice("op_converged.log"))
    costs = []
    run_ngspice(setup, deck, 2e-9, costs, 1.1531)
    assert [(cost.name, cost.steps) for cost in costs] == [("short_probe1", 3081)]


def test_log_cases():
    assert operating_point_failed(CASES / "op_failed.log")
    assert not operating_point_failed(CASES / "op_converged.log")
    assert not operating_point_failed(CASES / "no_such.log")


# ----------------------------------------------------------------------------
# Probe fallbacks
# ----------------------------------------------------------------------------
SOLVED = (".nodeset v(ready)=1.14", ".nodeset v(xpll.xbias.ne2)=0.07")


def guess_name(start):
    names = {None: "bias", (): "bare", SOLVED: "solved"}
    return names.get(start, "other")


class FakeProbes:
    """Stands in for probe: fails the listed (vctrl, guess) operating points, else a frequency."""

    def __init__(self, failing, frequency, other=None):
        self.failing = failing
        self.frequency = frequency
        self.other = other
        self.tries = []

    def __call__(self, setup, preset, vctrl, name, costs):
        guess = guess_name(setup.start)
        self.tries.append((name, round(vctrl, 4), guess))
        if self.other:
            raise BenchError(self.other)
        if (round(vctrl, 4), guess) in self.failing:
            raise OperatingPointError(f"{name}: the operating point could not be simulated")
        return loop.Probe(vctrl, self.frequency(vctrl), None, None, None)


def line(vctrl):
    # 1 GHz/V through 3.2 GHz at 1.1531 V
    return 3.2e9 + 1e9 * (vctrl - 1.1531)


@pytest.fixture
def probe_setup(tmp_path):
    setup = Setup("slow", 1.14, 2.375, tmp_path / "h", tmp_path / "n", tmp_path, start=SOLVED)
    return setup, Preset(band=1, vctrl=1.1555, kvco=1e9, icp=12)


def test_failed_probe_tries_each_guess(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes({(1.1555, "solved"), (1.1555, "bias")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    costs = []
    used, found = started_probe(setup, preset, 1.1555, "short_probe0", costs)
    assert [(name, guess) for name, _, guess in fake.tries] == [
        ("short_probe0", "solved"), ("short_probe0_try1", "bias"), ("short_probe0_try2", "bare")]
    assert used.start == () and found.vctrl == 1.1555
    assert [cost.name for cost in costs] == ["short_probe0", "short_probe0_try1"]


def test_probe_from_bias_start_skips_it_as_a_fallback(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes({(1.1555, "bias")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    used, _ = started_probe(replace(setup, start=None), preset, 1.1555, "p", [])
    assert [guess for _, _, guess in fake.tries] == ["bias", "bare"]
    assert used.start == ()


def test_run_setup_follows_the_last_probe(monkeypatch, probe_setup):
    setup, preset = probe_setup
    # the refined probe fails from the solved values, as at slow, and serves from BIAS_START
    fake = FakeProbes({(1.1531, "solved")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    used, found = lock_probe(setup, preset, [], "short_")
    assert [(name, vctrl, guess) for name, vctrl, guess in fake.tries] == [
        ("short_probe0", 1.1555, "solved"), ("short_probe1", 1.1531, "solved"),
        ("short_probe1_try1", 1.1531, "bias")]
    assert used.start is None
    assert found.vctrl == pytest.approx(1.1531)


def test_probe_falls_back_to_the_setups_guesses(monkeypatch, probe_setup):
    setup, preset = probe_setup
    settled = (".nodeset v(xpll.xbias.na)=0.55",)
    fake = FakeProbes({(1.1555, "solved"), (1.1555, "bias")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    used, _ = started_probe(replace(setup, guesses=(None, settled, ())), preset, 1.1555, "p", [])
    assert [guess for _, _, guess in fake.tries] == ["solved", "bias", "other"]
    assert used.start == settled


@pytest.mark.parametrize("bridge_fails", [False, True])
def test_failed_refined_probe_is_bridged_from_halfway(monkeypatch, probe_setup, bridge_fails):
    setup, preset = probe_setup
    # the refined probe at 1.1531 V fails from every guess, as at slow
    fake = FakeProbes({(1.1531, guess) for guess in ("solved", "bias", "bare")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    bridged = (".nodeset v(ready)=1.14", ".nodeset v(xpll.xbias.na)=0.56")
    starts = []

    def solve(trial, preset, vctrl, name, costs):
        starts.append((name, round(vctrl, 4), trial.start))
        if bridge_fails:
            raise StartTryError(f"{name}: the operating point could not be simulated")
        return bridged

    monkeypatch.setattr(loop, "solve_start", solve)
    if bridge_fails:
        with pytest.raises(BenchError, match="bridged at 1.1543 V"):
            lock_probe(setup, preset, [], "short_")
    else:
        used, found = lock_probe(setup, preset, [], "short_")
        assert used.start == bridged and found.vctrl == pytest.approx(1.1531)
        assert fake.tries[-1] == ("short_probe1_bridge", 1.1531, "other")
    assert starts == [("short_probe1_bridgestart", 1.1543, SOLVED)]


def test_first_probe_has_no_bridge(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes({(1.1555, guess) for guess in ("solved", "bias", "bare")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    monkeypatch.setattr(loop, "solve_start", lambda *args: pytest.fail("bridged"))
    with pytest.raises(BenchError, match="no operating point of short_probe0"):
        lock_probe(setup, preset, [], "short_")


def test_probe_without_operating_point_raises(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes({(1.1555, guess) for guess in ("solved", "bias", "bare")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    costs = []
    with pytest.raises(BenchError, match="no operating point of short_probe0"):
        lock_probe(setup, preset, costs, "short_")
    assert len(fake.tries) == 3 and len(costs) == 3


def test_other_probe_failure_is_not_retried(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes(set(), line, other="short_probe0: 3 div4_clk edges after settling")
    monkeypatch.setattr(loop, "probe", fake)
    with pytest.raises(BenchError, match="div4_clk"):
        started_probe(setup, preset, 1.1555, "short_probe0", [])
    assert len(fake.tries) == 1
