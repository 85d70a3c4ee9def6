# ============================================================================
# test_loop_start.py   Start values of the loop bench's decks
# ============================================================================
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hoarlo import loopmeas
from hoarlo.bench import loop
from hoarlo.bench.loop import (BIAS_START, START_OFFSETS, OperatingPointError, Preset, Setup,
                               StartTryError, bias_start_lines, lock_probe,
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


# ----------------------------------------------------------------------------
# Lead-in and the state it saves
# ----------------------------------------------------------------------------
LEAD_NODES = """* Intermediate Transient Solution
* Circuit: hoarlo loop short_leadin
* Recorded at simulation time: 5e-08
.ic v(vdda) = 2.5
.ic v(xpll.ib_vco) = 0.931241
.ic v(xpll.vctrl) = 1.34496
.ic v(xpll.c1top) = 1.34486
.ic v(xpll.xlpf.xc2.1) = 1.34496
.ic v(xpll.xcp.dump) = 1.34534
.ic v(xpll.vcop) = 2.12496
"""


def test_saved_state_holds_every_node_but_vctrl_and_its_followers(tmp_path):
    state = loop.saved_state(write(tmp_path, LEAD_NODES))
    assert state.lines == (".ic v(vdda)=2.5", ".ic v(xpll.ib_vco)=0.931241", ".nodeset v(xpll.xlpf.xc2.1)=1.34496",
                           ".nodeset v(xpll.xcp.dump)=1.34534", ".ic v(xpll.vcop)=2.12496")
    assert (state.vctrl, state.c1top) == (1.34496, 1.34486)


@pytest.mark.parametrize("text, message", [
    (LEAD_NODES.replace(".ic v(xpll.c1top) = 1.34486\n", ""), "xpll.c1top"),
    (LEAD_NODES + ".ic v(xpll.vcop) = 2.1\n", "twice"),
    (LEAD_NODES + ".ic v(xpll.vcon) = inf\n", "not finite"),
    (LEAD_NODES + ".ic v(xpll.vcon) 2.1\n", "unreadable"),
])
def test_saved_state_refuses_a_gap_a_repeat_or_a_garbled_value(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        loop.saved_state(write(tmp_path, text))


def test_saved_state_from_a_missing_file_raises(tmp_path):
    with pytest.raises(BenchError, match="no start values"):
        loop.saved_state(tmp_path / "none.nodes")


def test_c1top_keeps_its_distance_from_vctrl(tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path)
    assert loop.held_line(setup, 1.3448) == ".ic v(xpll.vctrl)=1.3448000 v(xpll.c1top)=1.3448000"
    settled = replace(setup, state=loop.State((), 1.34496, 1.34486))
    assert loop.held_line(settled, 1.3540) == ".ic v(xpll.vctrl)=1.3540000 v(xpll.c1top)=1.3539000"


def test_deck_from_a_state_has_no_kick_and_no_start_values_of_its_own(tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path, start=SOLVED)
    preset = Preset(band=6, vctrl=1.3448, kvco=520e6, icp=14)
    edges = loop.host_edges(loop.HOST_FIRST, 24e-9)
    fresh = loop.write_deck(setup, "fresh", preset, 1.3448, edges, None, 24e-9, []).read_text()
    assert "ikring" in fresh and ".nodeset v(ready)=1.14" in fresh
    state = loop.State((".ic v(xpll.ib_vco)=0.931241",), 1.34496, 1.34486)
    text = loop.write_deck(replace(setup, state=state), "later", preset, 1.3540, edges, None,
                           24e-9, []).read_text()
    assert "ikring" not in text and ".nodeset v(ready)" not in text
    assert ".ic v(xpll.ib_vco)=0.931241" in text
    assert ".ic v(xpll.vctrl)=1.3540000 v(xpll.c1top)=1.3539000" in text


def test_lead_in_host_idles_at_mid_swing(tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path, start=SOLVED)
    preset = Preset(band=6, vctrl=1.3448, kvco=520e6, icp=14)
    text = loop.write_deck(setup, "short_leadin", preset, 1.3448, [], None, loop.LEAD_IN,
                           list(loop.RING_NODES), nodes_file="short_leadin.nodes").read_text()
    assert f"vhost host 0 pwl(0.000000e+00 {loop.REF_HIGH / 2:g})" in text
    assert "vpfd_en   pfd_en    0 0" in text
    assert "wrnodev short_leadin.nodes" in text


class FakeLeadIn:
    """Stands in for run_ngspice: a ring at f0 + slope * t, and a nodes file at its end."""

    def __init__(self, f0, slope, failing=(), swing=0.3):
        self.f0, self.slope, self.failing, self.swing = f0, slope, failing, swing
        self.tries = []

    def __call__(self, setup, deck, stop, costs, vctrl):
        guess = guess_name(setup.start)
        self.tries.append(guess)
        if guess in self.failing:
            raise OperatingPointError(f"{deck.name}: the operating point could not be simulated")
        time = np.arange(0, stop + 0.5e-12, 1e-12)
        phase = 2 * np.pi * (self.f0 * time + self.slope * time ** 2 / 2)
        columns = {"v(xpll.vcop)": 2.1 + self.swing * np.sin(phase),
                   "v(xpll.vcon)": 2.1 - self.swing * np.sin(phase),
                   "v(xpll.vctrl)": np.full(time.size, vctrl)}
        (setup.work / f"{deck.stem}.nodes").write_text(
            f".ic v(xpll.vctrl) = {vctrl + 0.0002}\n.ic v(xpll.c1top) = {vctrl + 0.0001}\n"
            ".ic v(xpll.ib_vco) = 0.931\n")
        return time, columns, None


@pytest.fixture
def lead_setup(tmp_path):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path, start=SOLVED)
    return setup, Preset(band=6, vctrl=1.3448, kvco=500e6, icp=14)


@pytest.mark.parametrize("slope", [-0.01e15, 0.01e15])
def test_lead_in_moves_vctrl_onto_the_settled_frequency(monkeypatch, lead_setup, slope):
    setup, preset = lead_setup
    monkeypatch.setattr(loop, "run_ngspice", FakeLeadIn(3.2e9, slope))
    settled, moved = loop.lead_in(setup, preset, [], "short_")
    # the last window ends at the last ring edge, about 50 ns; its frequency is 3.2 GHz + 45 ns * slope
    late = 3.2e9 + slope * (loop.LEAD_IN - loop.DRIFT_WINDOW / 2)
    assert moved.vctrl == pytest.approx(1.3450 + (3.2e9 - late) / 500e6, abs=2e-5)
    assert settled.state.vctrl == pytest.approx(1.3450)
    assert settled.state.lines == (".ic v(xpll.ib_vco)=0.931",)
    assert settled.start == SOLVED


def test_lead_in_falls_back_on_the_first_guesses(monkeypatch, lead_setup):
    setup, preset = lead_setup
    fake = FakeLeadIn(3.2e9, 0.0, failing=("solved",))
    monkeypatch.setattr(loop, "run_ngspice", fake)
    costs = []
    settled, _ = loop.lead_in(setup, preset, costs, "short_")
    assert fake.tries == ["solved", "bias"]
    assert settled.start is None and [cost.name for cost in costs] == ["short_leadin"]
    fake = FakeLeadIn(3.2e9, 0.0, failing=("solved", "bias", "bare"))
    monkeypatch.setattr(loop, "run_ngspice", fake)
    with pytest.raises(BenchError, match="no operating point of short_leadin"):
        loop.lead_in(setup, preset, [], "short_")


def test_lead_in_without_a_ring_raises(monkeypatch, lead_setup):
    setup, preset = lead_setup
    monkeypatch.setattr(loop, "run_ngspice", FakeLeadIn(3.2e9, 0.0, swing=0.0))
    with pytest.raises(BenchError, match="does not oscillate"):
        loop.lead_in(setup, preset, [], "short_")


def test_probe_from_a_state_is_not_retried(monkeypatch, probe_setup):
    setup, preset = probe_setup
    fake = FakeProbes({(1.1555, "solved")}, line)
    monkeypatch.setattr(loop, "probe", fake)
    settled = replace(setup, state=loop.State((), 1.1555, 1.1554))
    with pytest.raises(BenchError, match="no operating point of short_probe0"):
        started_probe(settled, preset, 1.1555, "short_probe0", [])
    assert len(fake.tries) == 1


# ----------------------------------------------------------------------------
# Drift before the short run's step
# ----------------------------------------------------------------------------

def fake_step_run(slope, fb_after):
    """A short run whose ring runs at 3.2 GHz + slope * t, fb_clk every 32 ring cycles."""

    def run(setup, preset, lock, stop, name, save, costs, before):
        time = np.arange(0, stop + 0.5e-12, 1e-12)
        phase = 2 * np.pi * (3.2e9 * time + slope * time ** 2 / 2)
        columns = {"v(xpll.vcop)": 2.1 + 0.3 * np.sin(phase), "v(xpll.vcon)": 2.1 - 0.3 * np.sin(phase),
                   "v(xpll.c1top)": np.full(time.size, 1.3448)}
        edges = loop.ring_edges(time, columns, name)
        first = int(np.searchsorted(edges, fb_after))
        fb = edges[first % 32::32]
        aligned = loop.Alignment(0.0, 0, 0, float(edges[first]), float(edges[first]) - 5e-9)
        ref = fb[fb >= aligned.fb_edge - 1e-12] + np.where(fb[fb >= aligned.fb_edge - 1e-12] > aligned.fb_edge, 0.5e-9, 0.0)
        record = loopmeas.phase_errors(ref, fb, aligned.fb_edge - loop.REF_PERIOD / 4)
        step_time = float(record.ref_times[before]) - loop.REF_PERIOD / 4
        return loop.StepRun(time, columns, loop.RunCost(name, 1.0, 100), record, fb, step_time, aligned)

    return run


def short_figures(monkeypatch, tmp_path, slope, fb_after, state=True):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path,
                  state=loop.State((), 1.3448, 1.3447) if state else None)
    monkeypatch.setattr(loop, "alignment", lambda lock: loop.Alignment(0.0, 0, 0, fb_after, 0.0))
    monkeypatch.setattr(loop, "step_run", fake_step_run(slope, fb_after))
    return loop.short_run(setup, Preset(band=6, vctrl=1.3448, kvco=520e6, icp=14), None, [], "short_")


@pytest.mark.parametrize("slope", [-0.03e15, 0.015e15])
def test_short_run_prints_the_drift_before_the_aligned_edge(monkeypatch, tmp_path, slope):
    figures = short_figures(monkeypatch, tmp_path, slope, 22e-9)
    assert figures["ring_drift_mhz"] == pytest.approx(slope * 10e-9 / 1e6, abs=0.002)
    assert figures["drift_window_ns"] == 10
    assert figures["count_ok"] == 1
    assert loopmeas.ring_settled(figures["ring_drift_mhz"] * 1e6) is (abs(slope) * 10e-9 <= 0.2e6)


def test_short_run_refuses_an_aligned_edge_without_two_settled_windows(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no two 10 ns windows"):
        short_figures(monkeypatch, tmp_path, 0.0, 19e-9)
    with pytest.raises(BenchError, match="no two 10 ns windows"):
        short_figures(monkeypatch, tmp_path, 0.0, 22e-9, state=False)


# ----------------------------------------------------------------------------
# Probe length and alignment by start
# ----------------------------------------------------------------------------

def fake_probe_run(setup, deck, stop, costs, vctrl):
    """Clocks of a probe: fb_clk every 10 ns from 1 ns, ref_clk 300 ps after each host edge."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)

    def clock(first):
        return np.where(((time - first) % 10e-9 < 5e-9) & (time >= first), 1.2, 0.0)

    columns = {"v(fb_clk)": clock(1e-9), "v(ref_clk)": clock(loop.HOST_FIRST + 0.3e-9),
               "v(div4_clk)": np.where((time * 0.8e9) % 1 < 0.5, 1.2, 0.0),
               loop.PHASE_NODE: time * 3.2e9, "v(xpll.vctrl)": np.full(time.size, vctrl)}
    return time, columns, None


@pytest.mark.parametrize("chain, state, stop, after", [
    (None, None, loop.PROBE_STOP, loop.ALIGN_AFTER),
    ({"kvco": 5e8}, None, loop.PROBE_STOP, loop.ALIGN_AFTER),
    (None, loop.State((), 1.3448, 1.3447), loop.SETTLED_STOP, loop.SETTLED_ALIGN),
])
def test_probe_length_and_alignment_follow_its_start(monkeypatch, tmp_path, chain, state, stop, after):
    setup = Setup("typical", 1.2, 2.5, tmp_path / "h", tmp_path / "n", tmp_path, chain_aid=chain,
                  state=state, start=SOLVED)
    monkeypatch.setattr(loop, "run_ngspice", fake_probe_run)
    monkeypatch.setattr(loop, "write_deck", lambda *args, **kwargs: tmp_path / "probe.sp")
    found = loop.probe(setup, Preset(band=6, vctrl=1.3448, kvco=520e6, icp=14), 1.3448, "probe", [])
    assert (found.stop, found.align_after) == (stop, after)
    assert found.frequency == pytest.approx(3.2e9, rel=1e-3)
    assert loop.alignment(found).fb_edge == pytest.approx(11e-9 if after < 11e-9 else 21e-9, abs=1e-11)
