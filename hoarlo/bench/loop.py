# ============================================================================
# loop.py   Closed-loop phase step bench
# ============================================================================

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hoarlo import loopmeas, trim
from hoarlo.bench import ngspice
from hoarlo.bench.ngspice import BenchError
from hoarlo.waves import WaveError, crossings, mean_period, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
REF_PERIOD     = 10e-9
REF_RISE       = 100e-12
REF_HIGH       = 1.6       # open-circuit host swing, 0.8 V at the terminated pad
HOST_FIRST     = 0.2e-9    # first host edge of a probe
PHASE_STEP     = 0.5e-9
STOP           = 1.6e-6
TARGET_HZ      = 3.2e9
DIVIDE         = 32
MODULUS_CODE   = 3
VMID           = 1.25
CUNIT          = 0.053
MAX_STEP       = 6.25e-12  # 50 points a 3.2 GHz cycle
AID_MAX_STEP   = 200e-12   # between reference edges the settling run has no fast node
AID_PROBE_STEP = 20e-12
AID_TRTOL      = 1         # truncation error tolerance of the settling run, default 7
PROBE_SETTLE   = 8e-9      # start of the frequency window
PROBE_STOP     = 19e-9     # past the first fb_clk edge after ALIGN_AFTER
TAP_PROBE_STOP = 27e-9     # at least 8 div4_clk edges after PROBE_SETTLE down to 2.5 GHz
ALIGN_AFTER    = 8e-9      # earliest fb_clk edge a run is aligned to
LEAD_IN        = 60e-9     # ring run with vctrl held ahead of the lock probe and the run
SETTLED_STOP   = 32e-9     # lock probe from the lead-in's state
SETTLED_ALIGN  = 20.5e-9   # leaves two drift windows before the detector's first edges
ENABLE_GAP     = 2e-9      # least clear time either side of the detector enable
FIT_SPAN       = 0.1       # vctrl step of the gain probe
PROBES         = 4
FREQ_TOLERANCE = 3e-4
STEP_CYCLES    = 4         # reference cycles in lock before the step
SHORT_BEFORE   = 1
SHORT_CYCLES   = 10
SHORT_TAIL     = 2e-9      # past the last reference edge, for its fb_clk edge
START_STOP     = 1e-12     # the start-point run: its operating point and one step
START_OFFSETS  = (0.0, 0.02, -0.02, 0.04)  # vctrl of the start-point tries, from the lock point
HELD_NODES     = ("xpll.vctrl", "xpll.c1top")  # set by .ic in every deck
RING_NODES     = ("v(xpll.vcop)", "v(xpll.vcon)")
# The filter's capacitor plates sit behind the kit's series resistor, and the
# pump's dump amplifier follows vctrl. A saved state gives them start values
# only, so that the operating point puts them on vctrl wherever a deck sets
# it. Held at their saved values, the plates pulled a vctrl moved by 9 mV
# back within 1.2 mV of where it was saved.
FOLLOWERS      = ("xpll.xlpf.", "xpll.xcp.")
DRIFT_WINDOW   = 10e-9     # ring frequency windows before the step of the short run
STATE_START    = 0.5e-9    # first time a run from a saved state is read from
AGREEMENT      = 20.0      # percent of the step, as model_agreement
# Supply pushing over Kvco at the 3.2 GHz point (push bench, -0.683 to
# -0.728 over the corners), for the settling aid's vdda term
PUSHING_RATIO  = -0.70


FIT_AIDS    = {"refrx", "pfd", "cp", "lpf", "div58"}
SNAPSHOT    = ("hoarlo_pll.spice", "hoarlo_vco.spice", "hoarlo_ring_stage.spice")
BAND_TRIES  = 3
CHAIN       = ("hoarlo_vco", "hoarlo_vcobuf", "hoarlo_cmldiv2", "hoarlo_lvlshift",
               "hoarlo_div58", "hoarlo_cmldrv")
CHAIN_NETS  = {"vcop", "vcon", "divp", "divn", "drvp", "drvn", "div2p", "div2n", "div4p", "div4n"}
PHASE_NODE  = "v(xpll.xchain.phase)"


@dataclass
class Preset:
    band: int
    vctrl: float
    kvco: float
    icp: int = 0
    ring: tuple = ()   # (vctrl, frequency) points measured in the band


# First guesses only: the probes search the band and fit the lock point.
PRESETS = {
    "typical": Preset(band=5,  vctrl=1.21, kvco=490e6),
    "slow":    Preset(band=1,  vctrl=1.31, kvco=490e6),
    "fast":    Preset(band=10, vctrl=1.24, kvco=450e6),
}


@dataclass
class Setup(ngspice.Setup):
    aids: set = field(default_factory=set)
    chain_aid: dict | None = None
    max_step: float = MAX_STEP
    trtol: float | None = None
    start: tuple | None = None  # .nodeset lines of a solved start point, None for BIAS_START
    guesses: tuple = (None, ())  # a probe's fallbacks: the start point's guesses, first FIRST_GUESSES
    state: "State | None" = None  # last point of the lead-in, which later decks start from


@dataclass
class State:
    """Every node of a settled run at its last time point, vctrl and c1top apart."""
    lines: tuple   # .ic lines of the other nodes
    vctrl: float
    c1top: float


@dataclass
class RunCost:
    name: str
    cpu: float
    steps: int


class OperatingPointError(BenchError):
    """A deck whose operating point failed, or did not hold vctrl at its .ic value."""


class StartTryError(BenchError):
    """A start-point deck that did not run to its end from its start values."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bound_top(setup, name):
    """The top level with blocks bound to bench aids, written for this run."""
    text = (setup.work / "hoarlo_pll.spice").read_text()
    if setup.chain_aid is not None:
        kept = []
        for line in text.splitlines():
            words = line.split()
            if words and words[-1] in CHAIN:
                continue
            if words and words[0].lower().startswith("c") and len(words) > 1 and words[1] in CHAIN_NETS:
                continue
            if words and words[0] == ".ends":
                params = " ".join(f"{key}={value:.6g}" for key, value in setup.chain_aid.items())
                kept += ["xchain vctrl band0 band1 band2 band3 band4 vco_en mod0 mod1",
                         "+ ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv div4_clk fb_clk",
                         "+ cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3 drv_en clk_p clk_n vdda vddd vss",
                         f"+ aid_vcodiv {params}"]
            kept.append(line)
        text = "\n".join(kept) + "\n"
    for block in sorted(setup.aids):
        text, count = re.subn(rf"\bhoarlo_{block}\s*$", f"aid_{block}", text, flags=re.M)
        if count == 0 and setup.chain_aid is None:
            raise BenchError(f"hoarlo_pll.spice has no instance of hoarlo_{block}")
    path = setup.work / f"{name}_top.spice"
    path.write_text(text)
    return path


def host_edges(first, stop, step_index=None):
    """Rising host edges every reference period from first, the step included.

    The host rests at mid-swing from time zero, so a later grid is the same
    waveform delayed, and the circuit starts from the same operating point.
    """
    edges = np.arange(first, stop, REF_PERIOD)
    if step_index is not None:
        edges[step_index:] += PHASE_STEP
    return edges


def reference_pwl(edges, stop):
    """Host clock with linear edges centred on the given rising edge times.

    The clock starts from mid-swing, as a host driver idling at its common
    mode does. The receiver's coupling capacitor then holds its running
    charge from the start, and its delay settles within two edges, where a
    start from low takes the first edge 1.3 ns late and settles over ten.
    """
    if len(edges) and edges[0] < REF_RISE:
        raise BenchError(f"host edge at {edges[0]:.4g} s starts before the source does")
    points = [(0.0, REF_HIGH / 2)]
    for edge in edges:
        for time, value in ((edge - REF_RISE / 2, points[-1][1] if edge == edges[0] else 0.0),
                            (edge + REF_RISE / 2, REF_HIGH),
                            (edge + REF_PERIOD / 2 - REF_RISE / 2, REF_HIGH),
                            (edge + REF_PERIOD / 2 + REF_RISE / 2, 0.0)):
            if points[-1][0] < time < stop:
                points.append((time, value))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def control_lines(setup, preset, pfd_on):
    bits = {f"band{i}": (preset.band >> i) & 1 for i in range(5)}
    bits.update({f"icp{i}": (preset.icp >> i) & 1 for i in range(6)})
    bits.update(mod0=MODULUS_CODE & 1, mod1=MODULUS_CODE >> 1, cp_en=1, guard_en=0,
                preset_en=0, psel0=0, psel1=0, cnt_en=0, cnt_clr=1, vco_en=1,
                drv_en=1, pll_en=1)
    lines = [f"v{name:<9} {name:<9} 0 {setup.vdd * value:g}" for name, value in bits.items()]
    if pfd_on is None:
        lines.append("vpfd_en   pfd_en    0 0")
    else:
        lines.append(f"vpfd_en   pfd_en    0 pwl(0 0 {pfd_on:.6e} 0 {pfd_on + 50e-12:.6e} {setup.vdd:g})")
    return lines


def kick_lines(setup):
    """Current pulses that move the ring and both latches off their balance."""
    if setup.chain_aid is not None or setup.state is not None:
        return []
    return ["ikring xpll.vcop  0 pulse(0 200u 10p 20p 20p 100p 1)",
            "ikdiv1 xpll.div2p 0 pulse(0 100u 10p 20p 20p 100p 1)",
            "ikdiv2 xpll.div4p 0 pulse(0 100u 10p 20p 20p 100p 1)"]


# Start values near the bias block's solution at typical (an operating point
# of hoarlo_bias alone at typical, vdda 2.5 V, 2026-12-22, schematic; the
# nodes near vdda are written from it). Without them the settling probe's
# operating point at typical failed in the delta-Vbe core, and with them the
# same deck at slow failed every stepping method, so FIRST_GUESSES also tries
# no start values at all.
BIAS_START = (
    "vbg=1.2 ib_vco=0.93 ib_buf=0.93 ib_div1=0.75 ib_div2=0.75 ib_lvl=0.75 ib_drv=0.75 ib_cp=0.75",
    "xbias.pc={vdda-1.27} xbias.pf={vdda-1.27} xbias.pg={vdda-0.96} xbias.cd={vdda-1.07}",
    "xbias.oa={vdda-1.07} xbias.tap={vdda-1.13} xbias.na=0.66 xbias.nb3=0.70 xbias.nq3=0.81",
    "xbias.nd=1.07 xbias.fb=1.2 xbias.ne2=0.055 xbias.tail=0.394 xbias.ctail=0.393 xbias.co=0.415",
    "xbias.nh=0.05 xbias.run_b=0.042 xbias.sgb=0.042 xbias.en_n=0 xbias.enb_h=0",
    "xbias.low_h=0 xbias.okb_h=0 xbias.okdb=0 xbias.xr=0 xbias.en_h={vdda}",
    "xbias.nr1={vdda} xbias.nr2={vdda} xbias.ok_h={vdda} xbias.okd={vdda} xbias.okf={vdda}",
    "xbias.vok={vdda}",
)

# None for BIAS_START, an empty tuple for no start values
FIRST_GUESSES = (None, ())


def bias_start_lines(setup):
    if setup.state is not None:
        return list(setup.state.lines)
    if setup.start is not None:
        return list(setup.start)
    lines = []
    for group in BIAS_START:
        pairs = (item.split("=", 1) for item in group.split())
        lines.append(".nodeset " + " ".join(f"v(xpll.{node})={value}" for node, value in pairs))
    return lines


def held_line(setup, vctrl):
    """vctrl at its start value, and c1top as far from it as in the saved state."""
    c1top = vctrl if setup.state is None else vctrl + setup.state.c1top - setup.state.vctrl
    return f".ic v(xpll.vctrl)={vctrl:.7f} v(xpll.c1top)={c1top:.7f}"


def write_deck(setup, name, preset, vctrl, edges, pfd_on, stop, save, nodes_file=None):
    # vctrl is saved in every deck, to show that the operating point held it
    save = list(save) + ([] if "v(xpll.vctrl)" in save else ["v(xpll.vctrl)"])
    bound = setup.aids or setup.chain_aid is not None
    top = bound_top(setup, name) if bound else setup.work / "hoarlo_pll.spice"
    includes = [setup.header, setup.netlist]
    if setup.chain_aid is None:
        includes.append(setup.work / "hoarlo_vco.spice")
    includes += [ROOT / "benches" / "aids" / f"aid_{block}.spice" for block in sorted(setup.aids)]
    if setup.chain_aid is not None:
        includes.append(ROOT / "benches" / "aids" / "aid_vcodiv.spice")
    includes.append(top)

    lines = [f"hoarlo loop {name}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "vvdda vdda 0 {vdda}",
        "vvddd vddd 0 {vdd}",
        "",
        f"vhost host 0 pwl({reference_pwl(edges, stop)})",
        "rhost host ref_in 50",
        "",
        *control_lines(setup, preset, pfd_on),
        "",
        "xpll ref_in clk_p clk_n band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5",
        "+ mod0 mod1 cp_en pfd_en guard_en preset_en psel0 psel1 cnt_en cnt_clr vco_en drv_en pll_en",
        "+ ready pfd_wide ref_clk fb_clk div4_clk cnt_q0 cnt_q1 cnt_q2 cnt_q3 vdda vddd 0 hoarlo_pll",
        "cloadp clk_p 0 40f",
        "cloadn clk_n 0 40f",
        *kick_lines(setup),
        "",
        held_line(setup, vctrl),
        *bias_start_lines(setup),
        # A shunt from every node to ground: with vctrl held at its .ic value the
        # operating point failed in the bias core at fast without one, and in
        # the whole transistor loop at typical with 1 Tohm. The whole loop gets
        # 1 Gohm, which leaks 1.3 nA from vctrl (0.2 ps of static phase). Decks
        # with bench aids keep 1 Tohm, because 1 Gohm drains the aids' phase
        # and state nodes and moved the settling aid's frequency by 11%.
        f".option method=trap rshunt={1e12 if bound else 1e9:g}" + (f" trtol={setup.trtol:g}" if setup.trtol else ""),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(save)}",
        f"tran {min(setup.max_step, 20e-12, stop / 10):g} {stop:.6e} 0 {setup.max_step:g}",
        f"wrdata {name}.txt {' '.join(save)}",
        *([f"wrnodev {nodes_file}"] if nodes_file else []),
        "rusage all",
        ".endc",
        ".end",
    ]
    path = setup.work / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def operating_point_failed(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return False
    return "operating point could not be simulated" in text


def run_ngspice(setup, deck, stop, costs, vctrl):
    """Run one deck; raise unless it reached stop from vctrl with a readable output."""
    before = ngspice.thread_cpu()
    try:
        text = ngspice.run(deck, setup.work)
    except BenchError as error:
        if operating_point_failed(setup.work / f"{deck.stem}.log"):
            raise OperatingPointError(str(error)) from error
        raise
    cpu = ngspice.thread_cpu() - before
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not accepted:
        raise BenchError(f"no accepted time point count in {deck.with_suffix('.log')}")
    time, columns = read_wrdata(setup.work / f"{deck.stem}.txt")
    column(columns, "v(xpll.vctrl)", deck.name)
    try:
        ngspice.check_held(columns, "v(xpll.vctrl)", vctrl, deck.name)
    except BenchError as error:
        raise OperatingPointError(str(error)) from error
    if time[-1] < stop * 0.999:
        raise BenchError(f"{deck.name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    cost = RunCost(deck.stem, cpu, int(accepted.group(1)))
    costs.append(cost)
    print(f"# {deck.stem}: {cpu:.1f} s CPU, {cost.steps} steps, "
          f"{cpu / max(cost.steps, 1) * 1e3:.2f} ms a step", file=sys.stderr)
    return time, columns, cost


def column(columns, name, deck):
    if name not in columns:
        raise WaveError(f"{deck} wrote no vector {name}")
    return columns[name]


def rising(time, columns, name, deck, level):
    return crossings(time, column(columns, name, deck), level, "rise")


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

@dataclass
class Probe:
    vctrl: float
    frequency: float
    fb_edges: np.ndarray
    ref_edges: np.ndarray
    ref_pulses: np.ndarray
    stop: float = PROBE_STOP
    align_after: float = ALIGN_AFTER


def probe(setup, preset, vctrl, name, costs, stop=None):
    """Open loop at one vctrl, detector held off: frequency and both clocks' edges."""
    level = setup.vdd / 2
    from_state = setup.state is not None
    stop = stop or (SETTLED_STOP if from_state else PROBE_STOP)
    pads = host_edges(HOST_FIRST, stop)

    # The aid's fb_clk edge is about 200 ps wide, and the settling run's step
    # of up to 200 ps placed its crossing up to 20 ps off in a probe, where no
    # reference edge is near it to shorten the step.
    setup = replace(setup, max_step=min(setup.max_step, AID_PROBE_STEP))
    save = ["v(ref_clk)", "v(fb_clk)"]
    save.append(PHASE_NODE if setup.chain_aid is not None else "v(div4_clk)")
    deck = write_deck(setup, name, preset, vctrl, pads, None, stop, save)
    time, columns, _ = run_ngspice(setup, deck, stop, costs, vctrl)

    if setup.chain_aid is not None:
        phase = column(columns, PHASE_NODE, name)
        settled = time >= PROBE_SETTLE
        frequency = (phase[-1] - phase[settled][0]) / (time[-1] - time[settled][0])
    else:
        div4 = rising(time, columns, "v(div4_clk)", name, level)
        div4 = div4[div4 > PROBE_SETTLE]
        if div4.size < 8:
            raise BenchError(f"{name} at vctrl {vctrl:.3f} V: {div4.size} div4_clk edges after settling")
        frequency = 4 / mean_period(div4)

    print(f"# {name}: vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz", file=sys.stderr)
    fb_edges = rising(time, columns, "v(fb_clk)", name, level)
    ref_edges = rising(time, columns, "v(ref_clk)", name, level)
    if "refrx" in setup.aids:
        # a fit probe, which aligns nothing
        return Probe(vctrl, frequency, fb_edges, ref_edges, np.array([], dtype=int), stop)
    owner, delays = receiver_delays(pads, ref_edges, stop, name)
    print(f"# {name}: receiver delays {' '.join(f'{delay * 1e12:.0f}' for delay in delays)} ps",
          file=sys.stderr)
    return Probe(vctrl, frequency, fb_edges, ref_edges, owner, stop,
                 SETTLED_ALIGN if from_state else ALIGN_AFTER)


def receiver_delays(pads, ref_edges, stop, name):
    """Host pulse of each rising ref_clk edge and its delay from the host edge that made it.

    Consecutive ref_clk edges must come from consecutive host pulses, all from
    their rising edges or, through an inverting receiver, all from their
    falling edges. The first pulse may give no edge if ref_clk starts high.
    """
    for events in (pads, pads + REF_PERIOD / 2):
        owner = np.searchsorted(events, ref_edges, side="right") - 1
        if ref_edges.size < 2 or owner[0] not in (0, 1) or np.any(np.diff(owner) != 1):
            continue
        delays = ref_edges - events[owner]
        last = np.nonzero(events < stop - REF_PERIOD / 4)[0]
        if owner[-1] >= last[-1] and np.all(delays < REF_PERIOD / 2):
            return owner, delays
    raise BenchError(f"{name}: ref_clk edges at {np.round(ref_edges * 1e9, 3)} ns do not follow "
                     f"one host edge a period")


def fit_oscillator(setup, preset, costs):
    """Band, lock point and local gain of the transistor oscillator under its real loads."""
    fit = replace(setup, aids=set(FIT_AIDS), chain_aid=None)

    # band whose 3.2 GHz point lies nearest vmid
    band = preset.band
    for index in range(BAND_TRIES):
        found = probe(fit, replace(preset, band=band), VMID, f"band{index}", costs)
        ideal = (found.frequency * (1 + CUNIT * band) / TARGET_HZ - 1) / CUNIT
        nearest = int(np.clip(round(ideal), 0, 31))
        if nearest == band:
            break
        band = nearest
    preset = replace(preset, band=band)

    # gain across the guessed lock point, as the loop sees it
    guess = found.vctrl + (TARGET_HZ - found.frequency) / preset.kvco
    if not 0.5 <= guess <= setup.vdda - 0.5:
        raise BenchError(f"3.2 GHz needs vctrl {guess:.3f} V, outside the window at band {band}")
    low = probe(fit, preset, guess - FIT_SPAN / 2, "fitlow", costs)
    high = probe(fit, preset, guess + FIT_SPAN / 2, "fithigh", costs)
    kvco = (high.frequency - low.frequency) / (high.vctrl - low.vctrl)
    if kvco <= 0:
        raise BenchError(f"oscillator gain {kvco:.3g} Hz/V is not positive near {guess:.3f} V")
    vctrl = low.vctrl + (TARGET_HZ - low.frequency) / kvco
    if not 0.5 <= vctrl <= setup.vdda - 0.5:
        raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V, outside the window at band {band}")

    # the pump code that hoarlo_ctrl's trim gives from its counts at the preset taps
    taps = [probe(fit, preset, level, name, costs, TAP_PROBE_STOP)
            for level, name in ((trim.PRESET_LOW, "taplow"), (trim.PRESET_HIGH, "taphigh"))]
    dcount = trim.count_difference(taps[0].frequency, taps[1].frequency)
    try:
        icp = trim.trim_law(DIVIDE // 4, dcount, trim.trim_constant())
    except trim.TrimError as error:
        raise BenchError(f"band {band}: {error}") from None
    print(f"# oscillator: band {band}, {kvco / 1e6:.1f} MHz/V, lock at {vctrl:.4f} V, "
          f"count difference {dcount} between the preset taps, icp code {icp}", file=sys.stderr)
    return replace(preset, vctrl=vctrl, kvco=kvco, icp=icp,
                   ring=((low.vctrl, low.frequency), (high.vctrl, high.frequency)))


def started_probe(setup, preset, vctrl, name, costs, near=None):
    """Probe from the setup's start values, then from each of its guesses while the operating point fails.

    Returns the setup that made the probe, because the run at its vctrl must
    start from the same values to reach the same operating point. With near,
    the vctrl of a probe that converged from the setup's start values, a
    probe that fails from every guess is bridged: a start point solved
    halfway between near and vctrl from the setup's values gives the values
    for one more try. At slow a refined probe 2.4 mV from a converged one
    failed from every guess (loop bench, slow, 2026-12-22). A probe from a
    saved state has no start values to fall back on and is not bridged.
    """
    guesses = [setup.start] + [guess for guess in setup.guesses if guess != setup.start]
    if setup.state is not None:
        guesses = [setup.start]
    failures = []
    for number, guess in enumerate(guesses):
        trial = replace(setup, start=guess)
        deck = name if number == 0 else f"{name}_try{number}"
        before = ngspice.thread_cpu()
        try:
            return trial, probe(trial, preset, vctrl, deck, costs)
        except OperatingPointError as error:
            costs.append(RunCost(deck, ngspice.thread_cpu() - before, 0))
            failures.append(str(error))
            print(f"# {deck} failed: {error}", file=sys.stderr)
    if near is not None and setup.state is None:
        middle = (near + vctrl) / 2
        deck = f"{name}_bridge"
        try:
            values = solve_start(setup, preset, middle, f"{deck}start", costs)
            trial = replace(setup, start=values)
            return trial, probe(trial, preset, vctrl, deck, costs)
        except (OperatingPointError, StartTryError) as error:
            failures.append(f"bridged at {middle:.4f} V: {error}")
            print(f"# {deck} failed: {error}", file=sys.stderr)
    raise BenchError(f"no operating point of {name} at vctrl {vctrl:.4f} V: " + "; ".join(failures))


def lock_probe(setup, preset, costs, prefix):
    """Open-loop probe of the run's own deck at the lock point, refining vctrl if off frequency.

    The probe deck must be the run's own circuit with the same host clock,
    because the operating point sets the divide-by-M state and with it the
    phase of fb_clk, and the receiver's delay depends on its edge history.
    Returns the setup of the last probe with it.
    """
    setup, found = started_probe(setup, preset, preset.vctrl, f"{prefix}probe0", costs)
    for index in range(1, PROBES):
        error = TARGET_HZ - found.frequency
        if abs(error) < FREQ_TOLERANCE * TARGET_HZ:
            return setup, found
        vctrl = found.vctrl + error / preset.kvco
        setup, found = started_probe(setup, preset, vctrl, f"{prefix}probe{index}", costs,
                                     near=found.vctrl)
    if abs(TARGET_HZ - found.frequency) < FREQ_TOLERANCE * TARGET_HZ:
        return setup, found
    raise BenchError(f"{prefix}: {found.frequency / 1e9:.5f} GHz after {PROBES} probes")


def node_values(path):
    """(node, voltage) pairs of an ngspice wrnodev file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no start values: {error}") from error
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}:{number}: unreadable start value '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable voltage '{match.group(2)}'") from None
        if not np.isfinite(value):
            raise BenchError(f"{path}:{number}: voltage {value} is not finite")
        values.append((match.group(1), value))
    if not values:
        raise BenchError(f"{path} holds no start values")
    return values


def start_values(path, held=HELD_NODES):
    """.nodeset lines from an ngspice wrnodev file, leaving out the nodes held by .ic."""
    lines = tuple(f".nodeset v({node})={value:.9g}" for node, value in node_values(path)
                  if node not in held)
    if not lines:
        raise BenchError(f"{path} holds no start values")
    return lines


def saved_state(path):
    """.ic lines that start a deck at a run's last time point, from its wrnodev file.

    vctrl and c1top are kept apart, because each deck sets its own vctrl and
    moves c1top with it, and the nodes that follow vctrl get start values only.
    """
    values = node_values(path)
    nodes = dict(values)
    if len(nodes) != len(values):
        raise BenchError(f"{path} gives a node twice")
    for node in HELD_NODES:
        if node not in nodes:
            raise BenchError(f"{path} gives no v({node})")
    lines = tuple(f"{'.nodeset' if node.startswith(FOLLOWERS) else '.ic'} v({node})={value:.9g}"
                  for node, value in values if node not in HELD_NODES)
    return State(lines, nodes["xpll.vctrl"], nodes["xpll.c1top"])


def start_ready(values, vdd):
    """True when the start values put the bias block's ready output high."""
    for line in values:
        if line.startswith(".nodeset v(ready)="):
            return float(line.split("=", 1)[1]) > vdd / 2
    raise BenchError("the start values have no ready node")


def solve_start(setup, preset, vctrl, name, costs):
    """Operating point of the run's own deck at vctrl from the setup's start values.

    Returns its node values as .nodeset lines; raises when the operating
    point fails or leaves the bias block's ready low.
    """
    pads = host_edges(HOST_FIRST, PROBE_STOP)
    nodes = f"{name}.nodes"
    deck = write_deck(setup, name, preset, vctrl, pads, None, START_STOP, ["v(ready)"],
                      nodes_file=nodes)
    before = ngspice.thread_cpu()
    try:
        run_ngspice(setup, deck, START_STOP, costs, vctrl)
    except (BenchError, WaveError) as error:
        costs.append(RunCost(name, ngspice.thread_cpu() - before, 0))
        raise StartTryError(str(error)) from error
    values = start_values(setup.work / nodes)
    if not start_ready(values, setup.vdd):
        raise BenchError(f"{name}: the bias block's ready is low at the start point")
    return values


def start_point(setup, preset, costs, prefix="", guesses=FIRST_GUESSES):
    """Operating point of the run's own deck, once, as start values for its later decks.

    Newton's method from the bias block's start values alone fails at some
    vctrl presets (trouble in the delta-Vbe core, xbias.xq1, after gmin and
    source stepping; 1 of 8 presets of a sweep at typical, 2026-12-21), while
    from a converged operating point of the same circuit at a nearby vctrl it
    converged in its first try there. At slow the whole loop 2.4 mV from its
    start point failed from these values and converged from BIAS_START, so
    every probe falls back to the same guesses (started_probe). The values
    fix no voltage: every deck still solves its own operating point, with
    vctrl held by its .ic line.

    Every vctrl offset is tried from each guess in turn. The settling probe
    at typical needed BIAS_START, and the same deck at slow failed with it
    and converged without it.
    """
    failures = []
    index = 0
    for offset in START_OFFSETS:
        vctrl = preset.vctrl + offset
        for guess in guesses:
            name = f"{prefix}start{index}"
            index += 1
            try:
                values = solve_start(replace(setup, start=guess), preset, vctrl, name, costs)
            except StartTryError as error:
                failures.append(f"{vctrl:.4f} V: {error}")
                print(f"# {name} failed: {error}", file=sys.stderr)
                continue
            print(f"# {prefix}start point at vctrl {vctrl:.4f} V: {len(values)} start values",
                  file=sys.stderr)
            return replace(setup, start=values, guesses=tuple(guesses))
    raise BenchError(f"no operating point of the {prefix}deck: " + "; ".join(failures))


def ring_edges(time, columns, name):
    ring = column(columns, RING_NODES[0], name) - column(columns, RING_NODES[1], name)
    return crossings(time, ring, 0.0, "rise")


def lead_in(setup, preset, costs, prefix=""):
    """Ring run at the guessed lock point with the detector off, until the tail bias settles.

    The ring's start moves its tail bias ib_vco, which then settles with a
    time constant of 13 to 16 ns, so a deck started from an operating point
    drifts by several MHz through its first tens of ns. The later decks start
    from this run's last point instead. Returns their setup and the vctrl that
    puts the settled ring on 3.2 GHz by the fitted gain.
    """
    guesses = [setup.start] + [guess for guess in FIRST_GUESSES if guess != setup.start]
    failures = []
    for number, guess in enumerate(guesses):
        trial = replace(setup, start=guess, state=None)
        name = f"{prefix}leadin" if number == 0 else f"{prefix}leadin_try{number}"
        deck = write_deck(trial, name, preset, preset.vctrl, [], None, LEAD_IN, list(RING_NODES),
                          nodes_file=f"{name}.nodes")
        before = ngspice.thread_cpu()
        try:
            time, columns, _ = run_ngspice(trial, deck, LEAD_IN, costs, preset.vctrl)
            break
        except OperatingPointError as error:
            costs.append(RunCost(name, ngspice.thread_cpu() - before, 0))
            failures.append(str(error))
            print(f"# {name} failed: {error}", file=sys.stderr)
    else:
        raise BenchError(f"no operating point of {prefix}leadin: " + "; ".join(failures))

    edges = ring_edges(time, columns, name)
    if edges.size == 0:
        raise BenchError(f"{name}: the ring does not oscillate")
    drift, frequency = loopmeas.ring_drift(edges, edges[-1], DRIFT_WINDOW)
    state = saved_state(setup.work / f"{name}.nodes")
    vctrl = state.vctrl + (TARGET_HZ - frequency) / preset.kvco
    print(f"# {name}: ring {frequency / 1e9:.5f} GHz over its last {DRIFT_WINDOW * 1e9:g} ns, "
          f"{drift / 1e6:+.3f} MHz from the window before; vctrl {state.vctrl:.4f} V at its end, "
          f"lock probe at {vctrl:.4f} V", file=sys.stderr)
    return replace(trial, state=state), replace(preset, vctrl=vctrl)


# ----------------------------------------------------------------------------
# Alignment and phase step
# ----------------------------------------------------------------------------

@dataclass
class Alignment:
    shift: float       # host grid of the run, later than the probe's
    index: int         # ref_clk edge that meets the aligned fb_clk edge
    pulse: int         # host pulse that makes it
    fb_edge: float
    enable: float


def alignment(lock):
    """Shift of the host grid that puts a probe ref_clk edge onto an fb_clk edge.

    With the detector held off the host clock reaches only the receiver and
    the detector's flip-flops in reset, so a later host grid moves every
    ref_clk edge by the same time and leaves fb_clk as it was.
    """
    if lock.ref_pulses.size != lock.ref_edges.size:
        raise BenchError("the probe has no receiver delays to align to")
    for fb_index in np.nonzero(lock.fb_edges >= lock.align_after)[0]:
        fb_edge = float(lock.fb_edges[fb_index])
        index = int(np.searchsorted(lock.ref_edges, fb_edge, side="right")) - 1
        if index >= 0:
            break
    else:
        raise BenchError(f"no fb_clk edge after {lock.align_after * 1e9:g} ns and a ref_clk edge "
                         f"in the probe")
    shift = fb_edge - float(lock.ref_edges[index])

    # the detector wakes in the clear time between the cycle before and the aligned edges
    quiet = [0.0]
    if fb_index > 0:
        quiet.append(float(lock.fb_edges[fb_index - 1]))
    if index > 0:
        quiet.append(float(lock.ref_edges[index - 1]) + shift)
    start = max(quiet)
    if fb_edge - start < 2 * ENABLE_GAP:
        raise BenchError(f"only {(fb_edge - start) * 1e9:.2f} ns clear before the aligned edges")
    return Alignment(shift, index, int(lock.ref_pulses[index]), fb_edge, (start + fb_edge) / 2)


@dataclass
class StepRun:
    time: np.ndarray
    columns: dict
    cost: RunCost
    record: loopmeas.PhaseRecord
    fb_edges: np.ndarray
    step_time: float
    aligned: Alignment


def step_run(setup, preset, lock, stop, name, save, costs, before):
    """Host grid aligned to fb_clk, detector enabled just ahead, stepped by 0.5 ns.

    The run starts from the lock probe's own start, operating point or saved
    state, so that fb_clk follows the probe's up to the detector's enable.
    """
    aligned = alignment(lock)
    edges = host_edges(HOST_FIRST + aligned.shift, stop, aligned.pulse + before)
    deck = write_deck(setup, name, preset, lock.vctrl, edges, aligned.enable, stop, save)
    time, columns, cost = run_ngspice(setup, deck, stop, costs, lock.vctrl)

    level = setup.vdd / 2
    ref = rising(time, columns, "v(ref_clk)", name, level)
    fb = rising(time, columns, "v(fb_clk)", name, level)
    record = loopmeas.phase_errors(ref, fb, aligned.fb_edge - REF_PERIOD / 4)
    if record.ref_times.size <= before:
        raise BenchError(f"{name}: {record.ref_times.size} reference cycles after the aligned edge")
    step_time = float(record.ref_times[before]) - REF_PERIOD / 4
    return StepRun(time, columns, cost, record, fb, step_time, aligned)


def write_phase(path, record):
    with open(path, "w") as handle:
        handle.write("ref_time_ns phase_error_ps slipped\n")
        for time, error, slipped in zip(record.ref_times, record.errors, record.slipped):
            handle.write(f"{time * 1e9:.4f} {error * 1e12:.3f} {int(slipped)}\n")


def start_figures(setup, run, prefix):
    error = loopmeas.start_error(run.record, run.step_time)
    print(f"# {prefix}: detector on at {run.aligned.enable * 1e9:.3f} ns, aligned fb_clk edge "
          f"{run.aligned.fb_edge * 1e9:.3f} ns, host grid shifted {run.aligned.shift * 1e12:.1f} ps, "
          f"start error {error * 1e12:.2f} ps", file=sys.stderr)
    return error


def settling(setup, preset, lock, costs, stop, prefix, traces=None):
    """Phase step of the loop run to stop, judged over its last 32 cycles.

    traces, if given, receives the response of the first ten cycles after the step.
    """
    save = ["v(ref_clk)", "v(fb_clk)", "v(xpll.vctrl)"]
    if setup.chain_aid is not None:
        save.append(PHASE_NODE)
    else:
        save += ["v(xpll.vcop)", "v(xpll.vcon)"]
    name = f"{prefix}loop"
    run = step_run(setup, preset, lock, stop, name, save, costs, STEP_CYCLES)
    write_phase(setup.work / f"{prefix}phase_error.txt", run.record)
    start = start_figures(setup, run, prefix)
    if traces is not None:
        traces[prefix] = loopmeas.step_response(run.record, run.step_time, SHORT_CYCLES)
    result = loopmeas.lock_state(run.record, run.step_time)

    # oscillator cycles in each of the last 32 feedback periods
    fb = run.fb_edges[run.fb_edges >= run.aligned.fb_edge - REF_PERIOD / 4]
    fb = fb[-(loopmeas.LOCK_CYCLES + 1):]
    if setup.chain_aid is not None:
        counts = loopmeas.phase_counts(np.interp(fb, run.time, column(run.columns, PHASE_NODE, name)))
    else:
        ring = column(run.columns, "v(xpll.vcop)", name) - column(run.columns, "v(xpll.vcon)", name)
        counts = loopmeas.cycle_counts(crossings(run.time, ring, 0.0, "rise"), fb)
    count_ok = loopmeas.counts_ok(counts, DIVIDE, loopmeas.LOCK_CYCLES)

    print(f"# {prefix}: {result.slips} slips, spread {result.spread * 1e12:.1f} ps, "
          f"drift {result.drift * 1e12:.2f} ps", file=sys.stderr)
    return {"locked": int(result.locked), "static_phase_ps": result.mean * 1e12,
            "spread_ps": result.spread * 1e12, "drift_ps": result.drift * 1e12,
            "settle_ns": result.settle * 1e9,
            "count_ok": int(count_ok), "start_error_ps": start * 1e12,
            "step_cost_ms": run.cost.cpu / run.cost.steps * 1e3}


def short_run(setup, preset, lock, costs, prefix, traces=None):
    """Ten reference cycles after the step: start, cycle count, correction sign and ring drift.

    traces, if given, receives the step response of the ten cycles and the
    divider's delay, which the model's fit reads.
    """
    from hoarlo.bench import loopmodel

    aligned = alignment(lock)
    stop = aligned.fb_edge + (SHORT_BEFORE + SHORT_CYCLES - 1) * REF_PERIOD + SHORT_TAIL
    name = f"{prefix}loop"
    chain = [f"v(xpll.{node})" for node in loopmodel.CHAIN_NODES if node not in ("vcop", "vcon")]
    run = step_run(setup, preset, lock, stop, name,
                   ["v(ref_clk)", "v(fb_clk)", "v(xpll.c1top)", "v(xpll.vcop)", "v(xpll.vcon)",
                    *chain, "v(div4_clk)"],
                   costs, SHORT_BEFORE)
    write_phase(setup.work / f"{prefix}phase_error.txt", run.record)
    start = start_figures(setup, run, prefix)
    record = run.record
    if record.slipped.any():
        raise BenchError(f"{prefix}: a cycle slipped within ten reference cycles")
    after = record.ref_times >= run.step_time
    errors = record.errors[after]
    if errors.size < SHORT_CYCLES:
        raise BenchError(f"{prefix}: {errors.size} cycles after the step")

    # every feedback period from the aligned edge on
    edges = ring_edges(run.time, run.columns, name)
    fb = run.fb_edges[run.fb_edges >= aligned.fb_edge - REF_PERIOD / 4]
    counts = loopmeas.cycle_counts(edges, fb)
    count_ok = loopmeas.counts_ok(counts, DIVIDE, SHORT_BEFORE + SHORT_CYCLES - 1)

    # Ring drift over the two windows before the aligned edges, which the
    # detector compares first. Their pump pulse moved vctrl by 1.5 mV at
    # typical with no phase error, which is the loop's own action, not drift.
    if setup.state is None or aligned.fb_edge - 2 * DRIFT_WINDOW < STATE_START:
        raise BenchError(f"{prefix}: the aligned edge at {aligned.fb_edge * 1e9:.2f} ns leaves no "
                         f"two {DRIFT_WINDOW * 1e9:g} ns windows of a settled ring before it")
    drift, frequency = loopmeas.ring_drift(edges, aligned.fb_edge, DRIFT_WINDOW)
    print(f"# {prefix}: ring {frequency / 1e9:.5f} GHz over the {DRIFT_WINDOW * 1e9:g} ns before "
          f"the aligned edge, {drift / 1e6:+.3f} MHz from the window before", file=sys.stderr)
    if traces is not None:
        traces[prefix] = loopmeas.step_response(record, run.step_time, SHORT_CYCLES)
        traces["divider"] = loopmodel.divider_delay(run.time, run.columns, setup.vdd, name)

    # C1 holds the integral of the pump charge, free of the ripple on vctrl
    c1top = column(run.columns, "v(xpll.c1top)", name)
    swing = c1top[-1] - np.interp(run.step_time, run.time, c1top)
    corrected = loopmeas.corrects(errors, swing)
    return {"start_error_ps": start * 1e12, "count_min": int(counts.min()),
            "count_max": int(counts.max()), "count_ok": int(count_ok),
            "first_error_ps": errors[0] * 1e12, "last_error_ps": errors[-1] * 1e12,
            "c1top_mv": swing * 1e3, "correction_ok": int(corrected),
            "ring_drift_mhz": drift / 1e6, "drift_window_ns": DRIFT_WINDOW * 1e9,
            "step_cost_ms": run.cost.cpu / run.cost.steps * 1e3}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_setup():
    setup = ngspice.environment_setup(kind=Setup)
    if setup.corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {setup.corner}")

    # the netlists are read once, so every deck of the run sees the same circuit
    for name in SNAPSHOT:
        (setup.work / name).write_text((ROOT / "spice" / name).read_text())
    return setup


def show_responses(first_name, first, second_name, second, worst):
    print(f"# step response, ps a cycle after the step ({first_name} / {second_name}, "
          f"widest at cycle {worst + 1}):", file=sys.stderr)
    for cycle, (one, other) in enumerate(zip(first, second), 1):
        print(f"#   {cycle:2d}  {one * 1e12:8.1f}  {other * 1e12:8.1f}", file=sys.stderr)


def model_agreement(setup, preset, lock, traces):
    """The model's response to the step against the short run's, in percent of the step.

    The model is fitted at the corner from the bench's own probes and short
    run and from the pump, filter and detector decks of the model bench, and
    runs with the short run's band and pump code.
    """
    from hoarlo.bench import loopmodel

    pads = host_edges(HOST_FIRST, lock.stop)
    _, delays = receiver_delays(pads, lock.ref_edges, lock.stop, "short_ lock probe")
    measured = loopmodel.Measured(preset.band, preset.icp, preset.ring, lock.vctrl,
                                  float(delays[-1]), traces["divider"])
    phase = loopmodel.step_phase(setup, measured)
    response = loopmeas.model_response(phase, SHORT_CYCLES)
    agreement, worst = loopmeas.response_difference(response, traces["short_"], PHASE_STEP)
    show_responses("model", response, "short run", traces["short_"], worst)
    return agreement


def chain_law(preset, vdda):
    """Parameters of the phase-domain aid from the fitted oscillator line, fitted at vdda."""
    at_vmid = TARGET_HZ + preset.kvco * (VMID - preset.vctrl)
    return {"fzero": at_vmid * (1 + CUNIT * preset.band), "cunit": CUNIT,
            "kvco": preset.kvco, "vmid": VMID, "vsupply": vdda,
            "kpush": PUSHING_RATIO * preset.kvco, "div4on": 0}


def show(prefix, figures):
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{prefix}{name} = {text}")


def cpu_minutes(costs, start=0):
    return sum(item.cpu for item in costs[start:]) / 60


@dataclass
class Chain:
    setup: Setup
    preset: Preset
    lock: "Probe"
    figures: dict
    leadin: list    # costs of the lead-in
    costs: list     # costs of the start point, lock probe and run


def settling_chain(setup, preset, traces, stop):
    """Start point, lock probe and settling run on the phase-domain aid; its figures and costs."""
    costs = []
    # The step may grow to 200 ps between reference edges, and a tight
    # truncation-error tolerance keeps it short through the pump pulses:
    # with the default the phase error strayed by up to 35 ps from a run
    # held at 20 ps throughout.
    chained = replace(setup, chain_aid=chain_law(preset, setup.vdda), max_step=AID_MAX_STEP,
                      trtol=AID_TRTOL)
    chained = start_point(chained, preset, costs, "settling_")
    chained, lock = lock_probe(chained, preset, costs, "settling_")
    figures = settling(chained, replace(preset, vctrl=lock.vctrl), lock, costs, stop,
                       "settling_", traces)
    return figures, costs


def transistor_chain(setup, preset, run, traces, stop):
    """Start point, lead-in, lock probe and run of the whole transistor loop."""
    costs = []
    setup = start_point(setup, preset, costs)
    leadin = []
    setup, preset = lead_in(setup, preset, leadin, f"{run}_")
    setup, lock = lock_probe(setup, preset, costs, f"{run}_")
    preset = replace(preset, vctrl=lock.vctrl)
    if run == "whole":
        figures = settling(setup, preset, lock, costs, stop, "")
    else:
        figures = short_run(setup, preset, lock, costs, "short_", traces)
    return Chain(setup, preset, lock, figures, leadin, costs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.loop")
    parser.add_argument("--run", choices=("whole", "split"), default="whole")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the settling run in seconds")
    parser.add_argument("--label", default="", help="prefix for the printed figure names")
    args = parser.parse_args(argv)
    label = f"{args.label}_" if args.label else ""

    costs = []
    figures = {}
    minutes = {}
    traces = {}
    agreement = None
    status = 0
    try:
        setup = environment_setup()
        preset = fit_oscillator(setup, PRESETS[setup.corner], costs)
        minutes["fit"] = cpu_minutes(costs)

        run = "whole" if args.run == "whole" else "short"
        if args.run == "split":
            # the settling run and the transistor run share nothing but the fit
            with ThreadPoolExecutor(max_workers=2) as pool:
                settled = pool.submit(settling_chain, setup, preset, traces, args.stop)
                loop_run = pool.submit(transistor_chain, setup, preset, run, traces, args.stop)
            figures["settling"], settling_costs = settled.result()
            costs += settling_costs
            minutes["settling"] = cpu_minutes(settling_costs)
        else:
            loop_run = None
        chain = loop_run.result() if loop_run else transistor_chain(setup, preset, run, traces,
                                                                      args.stop)
        setup, preset, lock = chain.setup, chain.preset, chain.lock
        costs += chain.leadin + chain.costs
        minutes["leadin"] = cpu_minutes(chain.leadin)
        minutes[run] = cpu_minutes(chain.costs)
        figures[run] = chain.figures
        if args.run == "split":
            correction, worst = loopmeas.response_difference(traces["short_"], traces["settling_"],
                                                             PHASE_STEP)
            show_responses("settling aid", traces["settling_"], "short run", traces["short_"], worst)
            figures["short"]["correction_error_pct"] = correction
    except (BenchError, WaveError, loopmeas.LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        status = 1

    # the model fitted here and run with the short run's codes, against the short run
    if status == 0 and args.run == "split":
        before = child_cpu()
        try:
            agreement = model_agreement(setup, preset, lock, traces)
        except (BenchError, WaveError, ValueError, OSError) as error:
            print(f"loop bench failed in the model comparison: {error}", file=sys.stderr)
            status = 1
            agreement = None
        costs.append(RunCost("model", child_cpu() - before, 0))
        minutes["model"] = costs[-1].cpu / 60

    verdict = figures.get("whole", {}).pop("locked", None)
    for run, values in figures.items():
        show(label if run == "whole" else f"{label}{run}_", values)
    if agreement is not None:
        print(f"{label}step_error_pct = {agreement:.4f}")
    if "short" in figures and "correction_error_pct" in figures["short"]:
        # the two runs that stand in for the whole loop: the settling run locked,
        # and on transistors a start in lock, 32 cycles in every reference
        # cycle and a correction of the right sign and of the settling run's size
        settled, short = figures["settling"], figures["short"]
        started = loopmeas.started_in_lock(short["start_error_ps"] * 1e-12)
        steady = loopmeas.ring_settled(short["ring_drift_mhz"] * 1e6)
        locked = (settled["locked"] and settled["count_ok"] and started and steady
                  and short["count_ok"] and short["correction_ok"]
                  and short["correction_error_pct"] <= AGREEMENT)
        print(f"{label}locked = {int(bool(locked))}")
        if not started:
            print(f"loop bench failed: the short run started {short['start_error_ps']:.1f} ps "
                  f"off lock, more than {loopmeas.START_LIMIT * 1e12:.0f} ps", file=sys.stderr)
            status = 1
        if not steady:
            print(f"loop bench failed: the short run's ring moved {short['ring_drift_mhz']:+.3f} MHz "
                  f"between the last two {DRIFT_WINDOW * 1e9:g} ns windows before the detector's "
                  f"first edges, more "
                  f"than {loopmeas.DRIFT_LIMIT / 1e6:g} MHz, so it did not start in lock",
                  file=sys.stderr)
            status = 1
    if status == 0 and args.run == "whole":
        print(f"{label}locked = {int(bool(verdict and figures['whole']['count_ok']))}")
    for run, value in minutes.items():
        print(f"{label}{run}_cpu_minutes = {value:.3f}")
    print(f"{label}cpu_minutes = {cpu_minutes(costs):.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
