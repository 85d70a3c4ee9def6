# ============================================================================
# jitter.py   Integrated jitter at 3.2 GHz by noise source
# ============================================================================
"""Phase noise and integrated jitter of mode 3 (3.2 GHz, N = 32) by source.

Every source is an estimate from simulated device noise and sensitivities,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The host reference's phase noise is an assumption.
"""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from hoarlo import divjitter, isf, loopnoise
from hoarlo.bench import ngspice
from hoarlo.bench.loop import BIAS_START, PRESETS, reference_pwl
from hoarlo.bench.ngspice import BenchError
from hoarlo.bench.spur import varactor_lines
from hoarlo.waves import WaveError, crossings, mean_period, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET_HZ      = 3.2e9
DIVIDE         = 32
ICP_DESIGN     = 100e-6 * 250e6 / 28   # loop gain of the design: 100 uA at 250 MHz/V and N = 28
ICP_STEP       = 4e-6
F_REF          = 100e6

KVCO_SPAN      = 0.1        # vctrl step of the gain pair, +-0.05 V
FREQ_STOP      = 8e-9
FREQ_SETTLE    = 3e-9
FREQ_STEP      = 6.25e-12   # 50 points a cycle
IB_OFFSET      = 4e-6       # current into ib_vco for df/dV
TAIL_OFFSET    = 50e-6      # current out of the first stage's tail for df/dI

KICK_STAGES    = 3
KICK_PHASES    = 8          # a stage, so 24 kicks
KICK_CHARGE    = 1e-15      # differential, shifts up to 1.3 ps at typical
KICK_HALF      = 4e-12      # half base of the triangular kick
KICK_START     = 3.5e-9
KICK_SPACING   = 4          # periods between kicks
KICK_SETTLE    = 2.25       # periods after a kick before its shift is read
KICK_GUARD     = 0.25       # periods before the next kick
KICK_STEPS     = 100        # points a cycle
HARMONICS      = 3
FROZEN_POINTS  = 12
SENSE_R        = 1.0        # noiseless sense resistor of every clamp

RING_NODES     = (("xvco.n1p", "xvco.n1n"), ("xvco.n2p", "xvco.n2n"), ("outp", "outn"))
FLICKER_MARKS  = ("flicker", "1overf", "1/f")
FLICKER_TOP    = 1.1e6      # flicker coefficients from the points up to here
TAIL_DEVICE    = re.compile(r"xvco\.xs\d\.xmt\.")

PFD_STOP       = 17e-9
PFD_STEP       = 10e-12
PFD_DRIVE_R    = 200
PFD_EDGE       = 100e-12

RX_STOP        = 27e-9
RX_STEP        = 20e-12

# Assumed host reference: flat floor with a 1/f rise close in (dBc/Hz)
REF_FLOOR_DBC  = -150.0
REF_10K_DBC    = -130.0

CELLS = ("hoarlo_bias", "hoarlo_refrx", "hoarlo_pfd", "hoarlo_cp", "hoarlo_lpf",
         "hoarlo_vcobuf", "hoarlo_cmldiv2", "hoarlo_lvlshift", "hoarlo_cmldrv")


class Runs:
    """ngspice runs of one estimate, at most workers at a time."""

    def __init__(self, setup, workers=2):
        self.setup = setup
        self.pool = ThreadPoolExecutor(max_workers=workers)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def write(self, name, lines):
        deck = self.setup.work / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        return deck

    def run(self, name, lines):
        """Run one deck in the calling thread."""
        return ngspice.run(self.write(name, lines), self.setup.work)

    def many(self, jobs):
        """Run (name, lines) jobs side by side; return their logs in order."""
        decks = [self.write(name, lines) for name, lines in jobs]
        futures = [self.pool.submit(ngspice.run, deck, self.setup.work) for deck in decks]
        return [future.result() for future in futures]

    def submit_divider(self):
        """Start the div_noise deck in its own folder, with this corner's header and cells."""
        folder = self.setup.work / "divnoise"
        folder.mkdir(exist_ok=True)
        for old in folder.glob("div_noise_*.txt"):
            old.unlink()
        body = (ROOT / "benches" / "div_noise.sp").read_text().splitlines()
        deck = folder / "div_noise.sp"
        deck.write_text("\n".join([body[0], f".include {self.setup.header}",
                                   f".include {self.setup.netlist}", *body[1:]]) + "\n")
        return self.pool.submit(ngspice.run, deck, folder)


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def control_head():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12"]


def level_lines(prefix, code, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(width)]


def bias_lines(loaded):
    """hoarlo_bias with diode loads on every output that the deck leaves open."""
    lines = ["vpll pll_en 0 {vdd}",
             "xbias pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp vdda vddd 0 hoarlo_bias"]
    for output in ("ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_lvl", "ib_drv", "ib_cp"):
        if output not in loaded:
            lines.append(f"xdl_{output} {output} {output} 0 0 sg13_hv_nmos w=10u l=1u "
                         "as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u")
    return lines


def bias_start_lines():
    lines = []
    for group in BIAS_START:
        pairs = (item.split("=", 1) for item in group.split())
        lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in pairs))
    return lines


def write_vco(setup):
    """hoarlo_vco for this run, taking hoarlo_ring_stage from the cell netlist when it holds one."""
    text = (ROOT / "spice" / "hoarlo_vco.spice").read_text()
    netlist = setup.netlist.read_text(errors="replace")
    if re.search(r"^\s*\.subckt\s+hoarlo_ring_stage\b", netlist, flags=re.I | re.M):
        text = re.sub(r"^\s*\.include\s+hoarlo_ring_stage\.spice\s*$", "", text, flags=re.M)
    else:
        (setup.work / "hoarlo_ring_stage.spice").write_text(
            (ROOT / "spice" / "hoarlo_ring_stage.spice").read_text())
    path = setup.work / "hoarlo_vco.spice"
    path.write_text(text)
    return path


def supply_lines(setup, *extra):
    lines = [f".include {setup.header}", f".include {setup.netlist}", *extra, "",
             "vvdda vdda 0 {vdda}", "vvddd vddd 0 {vdd}"]
    return lines


# ----------------------------------------------------------------------------
# Ring in transient
# ----------------------------------------------------------------------------

def ring_lines(setup, band, vctrl):
    return [
        f"vctl vctrl 0 {vctrl:.6f}",
        *level_lines("band", band, 5, setup.vdd),
        "vven vco_en 0 {vdd}",
        "xvco vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd 0 hoarlo_vco",
        "xbuf outp outn ib_buf divp divn drvp drvn vdda 0 hoarlo_vcobuf",
        "* clock followers of the divider and driver, as in the vco bench",
        *follower_lines(),
    ]


RING_SAVE = ("v(outp)", "v(outn)", "v(xvco.n1p)", "v(xvco.n1n)", "v(xvco.n2p)", "v(xvco.n2n)",
             "v(ib_vco)", "v(ib_buf)", "v(vbg)")


def ring_deck(setup, vco, name, band, vctrl, stop, step, kicks=(), ib_offset=0.0, tail_offset=0.0):
    lines = [f"hoarlo jitter {name}", *supply_lines(setup, f".include {vco}"),
             *bias_lines({"ib_vco", "ib_buf"}), "",
             *ring_lines(setup, band, vctrl), "",
             "* start kick off the balanced operating point",
             "ikstart outp 0 pulse(0 200u 10p 20p 20p 100p 1)"]
    if ib_offset:
        lines.append(f"iboff 0 ib_vco dc {ib_offset:g}")
    if tail_offset:
        lines.append(f"itailoff xvco.xs1.tail 0 dc {tail_offset:g}")
    lines += kicks
    lines += ["", *bias_start_lines(),
              # 1 Tohm from every node, as in the spur bench's oscillator runs
              ".option method=trap rshunt=1e12", "",
              *control_head(),
              f"save {' '.join(RING_SAVE)}",
              f"tran {step:g} {stop:.6e} 0 {step:g}",
              f"wrdata {name}.txt {' '.join(RING_SAVE)}",
              ".endc", ".end"]
    return lines


def ring_edges(time, columns, name, pair=("v(outp)", "v(outn)"), edge="rise"):
    try:
        differential = columns[pair[0]] - columns[pair[1]]
    except (KeyError, TypeError) as error:
        raise BenchError(f"{name} wrote no vector {error}") from error
    return crossings(time, differential, 0.0, edge)


def check_bias(columns, name):
    vbg = float(np.median(columns["v(vbg)"]))
    if not 1.0 < vbg < 1.4:
        raise BenchError(f"{name}: vbg is {vbg:.3f} V, so the bias block did not start")


def ring_frequency(setup, name):
    time, columns = read_wrdata(setup.work / f"{name}.txt")
    if not isinstance(columns, dict):
        raise BenchError(f"{name}.txt has no vector names")
    check_bias(columns, name)
    if time[-1] < FREQ_STOP * 0.999:
        raise BenchError(f"{name} stopped at {time[-1]:.4g} s")
    edges = ring_edges(time, columns, name)
    edges = edges[edges > FREQ_SETTLE]
    if edges.size < 6:
        raise BenchError(f"{name}: {edges.size} ring edges after {FREQ_SETTLE * 1e9:g} ns")
    settled = time > FREQ_SETTLE
    return 1 / mean_period(edges), float(np.mean(columns["v(ib_vco)"][settled]))


@dataclass
class RingPoint:
    band: int
    vctrl: float
    kvco: float
    dfdv_ib: float      # Hz/V at ib_vco
    ib_vco: float
    dfdi_tail: float    # Hz/A of one stage's tail current


def ring_gain(setup, runs, vco, band, guess):
    """Lock point and Kvco from a pair at guess +-0.05 V, then df/dV of ib_vco and df/dI of a tail there."""
    low, high = guess - KVCO_SPAN / 2, guess + KVCO_SPAN / 2
    runs.many([("ringlow", ring_deck(setup, vco, "ringlow", band, low, FREQ_STOP, FREQ_STEP)),
               ("ringhigh", ring_deck(setup, vco, "ringhigh", band, high, FREQ_STOP, FREQ_STEP))])
    f_low, v_ib_low = ring_frequency(setup, "ringlow")
    f_high, v_ib_high = ring_frequency(setup, "ringhigh")
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not positive at band {band}")
    vctrl = low + (TARGET_HZ - f_low) / kvco
    print(f"# ring: band {band}, {f_low / 1e9:.5f} GHz at {low:.3f} V, {f_high / 1e9:.5f} GHz at "
          f"{high:.3f} V, {kvco / 1e6:.1f} MHz/V, 3.2 GHz at {vctrl:.4f} V", file=sys.stderr)
    if abs(vctrl - guess) > KVCO_SPAN:
        raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, over "
                         f"{KVCO_SPAN:g} V from the pair around {guess:.3f} V")

    # offset runs at the lock point, against the pair interpolated there
    runs.many([("ibhigh", ring_deck(setup, vco, "ibhigh", band, vctrl, FREQ_STOP, FREQ_STEP,
                                    ib_offset=IB_OFFSET)),
               ("tailhigh", ring_deck(setup, vco, "tailhigh", band, vctrl, FREQ_STOP, FREQ_STEP,
                                      tail_offset=TAIL_OFFSET))])
    f_up, v_up = ring_frequency(setup, "ibhigh")
    f_tail, _ = ring_frequency(setup, "tailhigh")
    weight = (vctrl - low) / (high - low)
    v_lock = v_ib_low + weight * (v_ib_high - v_ib_low)
    if abs(v_up - v_lock) < 1e-4:
        raise BenchError("the current into ib_vco did not move it")
    dfdv = (f_up - TARGET_HZ) / (v_up - v_lock)
    dfdi = (f_tail - TARGET_HZ) / TAIL_OFFSET
    print(f"# ring: {dfdv / 1e9:.3f} GHz/V at ib_vco ({v_lock:.4f} V, moved "
          f"{(v_up - v_lock) * 1e3:.2f} mV), {dfdi * 1e-6 / 1e6:.3f} MHz/uA of one tail", file=sys.stderr)
    return RingPoint(band, vctrl, kvco, dfdv, v_lock, dfdi)


# ----------------------------------------------------------------------------
# Kick set
# ----------------------------------------------------------------------------

def kick_plan(period):
    """Kick times and stages, KICK_PHASES phases a stage, interleaved and KICK_SPACING periods apart."""
    times, stages = [], []
    for index in range(KICK_STAGES * KICK_PHASES):
        stage = index % KICK_STAGES
        phase = (index // KICK_STAGES) / KICK_PHASES + stage / (KICK_STAGES * KICK_PHASES)
        times.append(KICK_START + (index * KICK_SPACING + phase) * period)
        stages.append(stage)
    return np.array(times), np.array(stages)


def kick_lines(times, stages, charge):
    """One triangular current source a stage, into the p node and out of the n node."""
    peak = charge / KICK_HALF
    lines = []
    for stage, (positive, negative) in enumerate(RING_NODES):
        points = ["0 0"]
        for time in times[stages == stage]:
            points += [f"{time - KICK_HALF:.6e} 0", f"{time:.6e} {peak:g}", f"{time + KICK_HALF:.6e} 0"]
        lines.append(f"ikick{stage + 1} {negative} {positive} pwl({' '.join(points)})")
    return lines


@dataclass
class KickSet:
    period: float
    stage_fits: list
    shifts: np.ndarray
    phases: np.ndarray
    stages: np.ndarray
    reference: tuple


def kick_set(setup, runs, vco, point):
    """Kicked and kick-free runs of one deck; the sensitivity of each stage."""
    period = 1 / TARGET_HZ
    times, stages = kick_plan(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    step = period / KICK_STEPS
    jobs = []
    for name, charge in (("kickref", 0.0), ("kicks", KICK_CHARGE)):
        jobs.append((name, ring_deck(setup, vco, name, point.band, point.vctrl, stop, step,
                                     kicks=["", "* kicks, zero in the kick-free run",
                                            *kick_lines(times, stages, charge)])))
    runs.many(jobs)

    reference = read_wrdata(setup.work / "kickref.txt")
    kicked = read_wrdata(setup.work / "kicks.txt")
    for name, (time, columns) in (("kickref", reference), ("kicks", kicked)):
        if not isinstance(columns, dict):
            raise BenchError(f"{name}.txt has no vector names")
        check_bias(columns, name)
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    reference_rise = ring_edges(*reference, "kickref")
    settled = reference_rise[reference_rise > KICK_START - 3 * period]
    measured = mean_period(settled)
    reference_both = ring_edges(*reference, "kickref", edge="both")
    kicked_both = ring_edges(*kicked, "kicks", edge="both")
    try:
        shifts = isf.kick_shifts(reference_both, kicked_both, times, measured,
                                 KICK_SETTLE * measured, KICK_GUARD * measured,
                                 first=KICK_START - 4 * measured)
        phases = isf.kick_phases(times, ring_edges(*kicked, "kicks"), measured)
        fits = [isf.fit_sensitivity(phases[stages == stage], shifts[stages == stage] / KICK_CHARGE,
                                    HARMONICS) for stage in range(KICK_STAGES)]
    except isf.KickError as error:
        raise BenchError(f"kick set: {error}") from error
    print(f"# kicks: period {measured * 1e12:.2f} ps, largest shift "
          f"{np.max(np.abs(shifts)) * measured / (2 * math.pi) * 1e15:.0f} fs", file=sys.stderr)
    return KickSet(measured, fits, shifts, phases, stages, reference)


# ----------------------------------------------------------------------------
# Noise runs and their raw files
# ----------------------------------------------------------------------------

def read_noise_raw(path):
    """Vectors of an ngspice ascii raw file as a list of (name, values), duplicates kept."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read noise file {path}: {error.strerror}") from error
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"noise file {path} is not an ascii raw file") from error
    names = []
    for line in lines[start:values_at]:
        parts = line.strip("\n").split("\t")
        parts = [part for part in parts if part != ""]
        if len(parts) < 3:
            raise BenchError(f"noise file {path}: unreadable variable line '{line.strip()}'")
        names.append(parts[1])
    if len(names) != count or count < 2:
        raise BenchError(f"noise file {path}: {len(names)} variables listed, {count} announced")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1) or points < 2:
        raise BenchError(f"noise file {path}: {len(words)} values for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise BenchError(f"noise file {path} holds a value that is not a number") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"noise file {path}: point indices out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BenchError(f"noise file {path} holds a value that is not finite")
    return [(name, table[:, index]) for index, name in enumerate(names)]


def noise_vectors(path):
    """frequency, total density and per-device flicker densities (V/rtHz) of a noise raw file."""
    vectors = read_noise_raw(path)
    named = {}
    for name, values in vectors:
        named.setdefault(name, values)
    for required in ("frequency", "onoise_spectrum"):
        if required not in named:
            raise BenchError(f"noise file {path} has no vector {required}")
    frequency = named["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"noise file {path}: frequencies do not rise from above zero")

    flicker = {}
    devices = sorted((name for name, _ in vectors if name.startswith("onoise_")
                      and name != "onoise_spectrum"
                      and not any(mark in name for mark in FLICKER_MARKS)), key=len, reverse=True)
    for name, values in vectors:
        if not name.startswith("onoise_") or not any(mark in name for mark in FLICKER_MARKS):
            continue
        owner = next((device for device in devices if name.startswith(device + "_")), name)
        flicker[owner] = flicker.get(owner, 0.0) + values ** 2
    return frequency, named["onoise_spectrum"], {key: np.sqrt(value) for key, value in flicker.items()}


def raw_lines(name):
    """The density plot of the last noise analysis, which ngspice leaves one before the current plot."""
    return ["setplot previous", "set filetype=ascii", f"write {name}.raw"]


# ----------------------------------------------------------------------------
# Ring frozen over its cycle
# ----------------------------------------------------------------------------

def frozen_points(reference):
    """Ring node voltages at FROZEN_POINTS even phases of the reference run's last full cycle."""
    time, columns = reference
    rises = ring_edges(time, columns, "kickref")
    if rises.size < 3:
        raise BenchError("the kick-free run has under three rising edges")
    start = rises[-2]
    phases = 2 * math.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = start + phases / (2 * math.pi) * (rises[-1] - rises[-2])
    nodes = [node for pair in RING_NODES for node in pair]
    voltages = {node: np.interp(times, time, columns[f"v({node})"]) for node in nodes}
    last = time > rises[-2]
    held = {name: float(np.mean(columns[f"v({name})"][last])) for name in ("ib_vco", "ib_buf")}
    return phases, voltages, held


def frozen_deck(setup, vco, name, point, voltages, held, with_bias=False):
    """The ring held at each frozen point by sources behind 1 ohm noiseless sense resistors."""
    nodes = [node for pair in RING_NODES for node in pair]
    lines = [f"hoarlo jitter {name}", *supply_lines(setup, f".include {vco}"), ""]
    if with_bias:
        lines += bias_lines({"ib_vco", "ib_buf"})
    else:
        lines += [f"vib ib_vco 0 {held['ib_vco']:.6f}", f"vibb ib_buf 0 {held['ib_buf']:.6f}"]
    lines += [f"vctl vctrl 0 {point.vctrl:.6f}", *level_lines("band", point.band, 5, setup.vdd),
              "vven vco_en 0 {vdd}",
              "xvco vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd 0 hoarlo_vco",
              "xbuf outp outn ib_buf divp divn drvp drvn vdda 0 hoarlo_vcobuf",
              "* followers of the next stages",
              *follower_lines()]
    for index, node in enumerate(nodes):
        ac = " ac 1" if index == 0 else ""
        lines += [f"vhold{index} hold{index} 0 dc {voltages[node][0]:.6f}{ac}",
                  f"rsense{index} {node} hold{index} {SENSE_R:g} noisy=0"]
    if with_bias:
        lines += bias_start_lines()
    lines += [".option rshunt=1e12", "", *control_head()]
    count = 1 if with_bias else FROZEN_POINTS
    for index in range(count):
        for number, node in enumerate(nodes):
            lines.append(f"alter vhold{number} dc = {voltages[node][index]:.6f}")
        lines.append("op")
        if with_bias:
            lines += ["noise v(xvco.tailg) vhold0 dec 5 1e3 1e9 1", *raw_lines(name), "destroy all"]
            continue
        for stage, (positive, negative) in enumerate(RING_NODES):
            lines += [f"noise v({positive}, {negative}) vhold0 dec 2 3.2e3 3.2e9 1",
                      *raw_lines(f"{name}_{index:02d}_{stage + 1}"), "destroy all"]
    lines += [".endc", ".end"]
    return lines


def follower_lines():
    """Clock followers of the divider and driver on the buffer outputs, as the vco bench has them."""
    return ["xqd1 vdda divp ed1 0 npn13G2 Nx=1 selft=0", "xqd2 vdda divn ed2 0 npn13G2 Nx=1 selft=0",
            "xred1 ed1 0 0 rppd w=0.5u l=14.7u", "xred2 ed2 0 0 rppd w=0.5u l=14.7u",
            "xqr1 vdda drvp er1 0 npn13G2 Nx=2 selft=0", "xqr2 vdda drvn er2 0 npn13G2 Nx=2 selft=0",
            "xrer1 er1 0 0 rppd w=0.5u l=14.7u", "xrer2 er2 0 0 rppd w=0.5u l=14.7u"]


@dataclass
class RingNoise:
    white: float            # mean of h^2 S_white, summed over stages
    flicker: float          # sum over devices and stages of (mean h sqrt(K))^2
    tail: float             # Hz^2, the tails' flicker as frequency noise tail / f
    gamma_rms: list         # h_rms a stage (rad/C)
    gamma_dc: list
    largest_flicker: list


def ring_noise(work, phases, kicks, dfdi_tail):
    """Weights of the ring's own white and flicker noise from the frozen points' raw files.

    The tail current reaches one output or the other as the pair switches,
    so its flicker changes sign over the cycle, which a density cannot show.
    The tails are therefore left out of the coherent sum and taken as
    frequency noise through df/dI of a tail, with the density that the
    fully switched pair passes to one output.
    """
    white = 0.0
    flicker = 0.0
    tail = 0.0
    shares = {}
    for stage in range(KICK_STAGES):
        sensitivity = kicks.stage_fits[stage](phases)
        densities = []
        coefficients = {}
        tail_coefficients = np.zeros(FROZEN_POINTS)
        for index in range(FROZEN_POINTS):
            frequency, total, devices = noise_vectors(work / f"frozen_{index:02d}_{stage + 1}.raw")
            at_carrier = int(np.argmin(np.abs(frequency - TARGET_HZ)))
            if abs(frequency[at_carrier] / TARGET_HZ - 1) > 0.01:
                raise BenchError(f"frozen point {index}: no noise figure at 3.2 GHz")
            low = frequency <= FLICKER_TOP
            if np.count_nonzero(low) < 3:
                raise BenchError(f"frozen point {index}: under three noise figures below "
                                 f"{FLICKER_TOP / 1e6:g} MHz")

            # differential current (ip - in) / 2 into the stage's output pair
            scale = 1 / (2 * SENSE_R) ** 2
            densities.append(total[at_carrier] ** 2 * scale)
            for device, density in devices.items():
                coefficient = float(np.mean(density[low] ** 2 * frequency[low]))
                if TAIL_DEVICE.search(device):
                    tail_coefficients[index] += coefficient / SENSE_R ** 2
                    continue
                coefficients.setdefault(device, np.zeros(FROZEN_POINTS))
                coefficients[device][index] = coefficient * scale

        white += isf.white_weight(sensitivity, np.array(densities))
        names = sorted(coefficients)
        matrix = np.column_stack([coefficients[device] for device in names]) if names else \
            np.zeros((FROZEN_POINTS, 0))
        flicker += isf.flicker_weight(sensitivity, matrix)
        if not np.any(tail_coefficients > 0):
            raise BenchError(f"stage {stage + 1}: the frozen points show no tail flicker noise")
        tail += dfdi_tail ** 2 * float(np.max(tail_coefficients))
        for column, device in enumerate(names):
            share = isf.flicker_weight(sensitivity, matrix[:, column:column + 1])
            key = re.sub(r"xvco\.xs\d\.", "xvco.xsN.", device)
            shares[key] = shares.get(key, 0.0) + share
    largest = sorted(shares.items(), key=lambda item: -item[1])[:4]
    return RingNoise(white, flicker, tail, [fit.rms for fit in kicks.stage_fits],
                     [fit.dc for fit in kicks.stage_fits], largest)


def frozen_noise(setup, runs, vco, point, kicks):
    """Ring noise at the frozen points, and the noise voltage at the tail gate from the bias block and mirror.

    The tail gate tailg sits behind the mirror's filter, and at DC it equals ib_vco, so df/dV taken
    at ib_vco applies to it.
    """
    phases, voltages, held = frozen_points(kicks.reference)
    runs.many([("frozen", frozen_deck(setup, vco, "frozen", point, voltages, held)),
               ("biasnoise", frozen_deck(setup, vco, "biasnoise", point, voltages, held, with_bias=True))])
    ring = ring_noise(setup.work, phases, kicks, point.dfdi_tail)
    frequency, total, _ = noise_vectors(setup.work / "biasnoise.raw")
    return ring, frequency, total ** 2


# ----------------------------------------------------------------------------
# Pump, filter, detector and receiver
# ----------------------------------------------------------------------------

def pump_deck(setup, name, code, vctrl):
    return [f"hoarlo jitter {name}", *supply_lines(setup), "", *bias_lines({"ib_cp"}),
            *level_lines("icp", code, 6, setup.vdd),
            "vcpen cp_en 0 {vdd}", "vpre preset_en 0 0", "vps0 psel0 0 0", "vps1 psel1 0 0",
            "vup up 0 {vdd}", "vdn dn 0 {vdd}",
            "xcp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp",
            "+ vctrl c1top vdda vddd 0 hoarlo_cp",
            f"vhold hold 0 dc {vctrl:.6f} ac 1",
            f"rsense vctrl hold {SENSE_R:g} noisy=0",
            f"vc1 c1top 0 {vctrl:.6f}",
            *bias_start_lines(), ".option rshunt=1e12", "", *control_head(),
            "* up alone, then dn alone, each from the solution before",
            f"dc vup 0 {setup.vdd:g} {setup.vdd:g} vdn 0 {setup.vdd:g} {setup.vdd:g}",
            f"let isense = (v(vctrl) - v(hold)) / {SENSE_R:g}",
            "let upcurrent = isense[1]",
            "let dncurrent = isense[2]",
            "echo \"pump_up_current = $&upcurrent\"",
            "echo \"pump_dn_current = $&dncurrent\"",
            "* both switches on, as during the reset pulse",
            "noise v(vctrl, hold) vhold dec 5 1e3 1e10",
            "setplot previous", f"wrdata {name}_on.txt onoise_spectrum",
            ".endc", ".end"]


@dataclass
class Pump:
    icp: float
    frequency: np.ndarray
    on_density: np.ndarray       # A^2/Hz with both switches on


def echoed(text, name, deck):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
    if not match:
        raise BenchError(f"{deck} printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{deck}: {name} is '{match.group(1)}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite")
    return value


def density_file(path, column="onoise_spectrum"):
    frequency, columns = read_wrdata(path)
    if not isinstance(columns, dict) or column not in columns:
        raise BenchError(f"{path} has no vector {column}")
    values = columns[column]
    if np.any(values < 0) or frequency[0] <= 0:
        raise BenchError(f"{path} holds a negative density or frequency")
    return frequency, values


def pump_noise(setup, runs, code, vctrl):
    """Pump current at the trim code and its noise with both switches on, and the reset width."""
    text, _ = runs.many([("pump", pump_deck(setup, "pump", code, vctrl)), ("pfd", pfd_deck(setup, "pfd"))])
    # the sense current is what the pump pushes into vctrl
    up = echoed(text, "pump_up_current", "pump")
    dn = -echoed(text, "pump_dn_current", "pump")
    if up <= 0 or dn <= 0:
        raise BenchError(f"pump currents up {up * 1e6:.2f} uA and dn {dn * 1e6:.2f} uA are not "
                         f"both positive")
    frequency, on = density_file(setup.work / "pump_on.txt")
    print(f"# pump: code {code}, up {up * 1e6:.2f} uA, dn {dn * 1e6:.2f} uA", file=sys.stderr)
    pump = Pump((up + dn) / 2, frequency, (on / SENSE_R) ** 2)
    return pump, read_reset_width(setup.work / "pfd.txt", setup.vdd)


def filter_deck(setup, name, vctrl):
    return [f"hoarlo jitter {name}", *supply_lines(setup), "",
            "xlpf vctrl c1top 0 hoarlo_lpf",
            *varactor_lines(),
            "iin 0 vctrl dc 0 ac 1",
            f"vdc dc 0 {vctrl:.6f}",
            "rdc vctrl dc 1e12 noisy=0",
            "", *control_head(),
            "op",
            "ac dec 10 1e3 1e9",
            f"wrdata {name}_z.txt vr(vctrl) vi(vctrl)",
            "noise v(vctrl) iin dec 10 1e3 1e9",
            "setplot previous", f"wrdata {name}_noise.txt onoise_spectrum",
            ".endc", ".end"]


@dataclass
class Filter:
    r: float
    c1: float
    c2: float
    resistor_density: float    # V^2/Hz in series with R


def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def fit_filter(frequency, impedance, top=1e8):
    """R, C1 and C2 of Z = 1 / (s C2 + 1 / (R + 1 / s C1)) fitted below top.

    The varactors on vctrl add to C2. Their gate resistors put a pole near
    200 MHz, so the fit stops below it.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    used = frequency < top
    if np.count_nonzero(used) < 6 or frequency[0] > 1e4:
        raise BenchError("the filter's impedance sweep does not cover 10 kHz to 100 MHz")
    omega = 2 * np.pi * frequency[used]
    admittance = 1 / impedance[used]
    # C1 + C2 at the bottom, R and C2 at the top
    total = admittance[0].imag / omega[0]
    guess = np.array([1 / admittance[-1].real, total - admittance[-1].imag / omega[-1],
                      admittance[-1].imag / omega[-1]])
    if np.any(guess <= 0) or not np.all(np.isfinite(guess)):
        raise BenchError(f"the filter's impedance gives no R, C1 and C2 (guess {guess})")

    def residual(logs):
        model = filter_impedance(frequency[used], *np.exp(logs))
        error = model / impedance[used] - 1
        return np.concatenate([error.real, error.imag])

    solution = optimize.least_squares(residual, np.log(guess))
    r, c1, c2 = np.exp(solution.x)
    error = float(np.max(np.abs(filter_impedance(frequency[used], r, c1, c2) / impedance[used] - 1)))
    if error > 0.05:
        raise BenchError(f"the filter's impedance departs {error * 100:.1f}% from R, C1 and C2")
    return float(r), float(c1), float(c2)


def filter_noise(setup, runs, vctrl):
    runs.run("filter", filter_deck(setup, "filter", vctrl))
    frequency, columns = read_wrdata(setup.work / "filter_z.txt")
    if not isinstance(columns, dict) or "vr(vctrl)" not in columns or "vi(vctrl)" not in columns:
        raise BenchError("filter_z.txt lacks the impedance at vctrl")
    impedance = columns["vr(vctrl)"] + 1j * columns["vi(vctrl)"]
    r, c1, c2 = fit_filter(frequency, impedance)
    noise_frequency, density = density_file(setup.work / "filter_noise.txt")
    # output noise over the divider that the loop applies to a voltage in series with R
    omega = 2 * np.pi * noise_frequency
    divider = np.abs((1 / (1j * omega * c2)) / (r + 1 / (1j * omega * c1) + 1 / (1j * omega * c2)))
    band = noise_frequency <= 1e6
    resistor = float(np.mean(density[band] ** 2 / divider[band] ** 2))
    print(f"# filter: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 with varactors "
          f"{c2 * 1e12:.3f} pF, noise {math.sqrt(resistor) * 1e9:.2f} nV/rtHz", file=sys.stderr)
    return Filter(r, c1, c2, resistor)


def pfd_deck(setup, name):
    first = 5e-9
    period = 1 / F_REF
    return [f"hoarlo jitter {name}", *supply_lines(setup), "", "vdrv vdrv 0 {vdd}",
            "vguard guard_en 0 {vdd}", "vpfden pfd_en 0 pwl(0 0 2n 0 2.05n {vdd})",
            "* both clocks at once, through a source resistance and two kit inverters",
            f"vref ref_src 0 pulse(0 {{vdd}} {first:.6e} {PFD_EDGE:g} {PFD_EDGE:g} "
            f"{0.5 * period - PFD_EDGE:.6e} {period:.6e})",
            f"rref ref_src ref_r {PFD_DRIVE_R}",
            f"rfb ref_src fb_r {PFD_DRIVE_R}",
            "xref1 ref_b ref_r vdrv 0 sg13g2_inv_1", "xref2 ref_clk ref_b vdrv 0 sg13g2_inv_1",
            "xfb1 fb_b fb_r vdrv 0 sg13g2_inv_1", "xfb2 fb_clk fb_b vdrv 0 sg13g2_inv_1",
            "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
            "* the pump's input gates",
            "vcpen cp_en 0 {vdd}",
            "xupg upg up cp_en vddd 0 sg13g2_and2_1",
            "xdng dng dn cp_en vddd 0 sg13g2_and2_1",
            ".option method=trap", "", *control_head(),
            "save v(up) v(dn) v(upg) v(dng)",
            f"tran {PFD_STEP:g} {PFD_STOP:.6e} 0 {PFD_STEP:g}",
            f"wrdata {name}.txt v(up) v(dn) v(upg) v(dng)", ".endc", ".end"]


def pulse_widths(time, values, level):
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def reset_width(setup, runs):
    """Width of the pump's gated up and dn pulses at zero phase error."""
    runs.run("pfd", pfd_deck(setup, "pfd"))
    return read_reset_width(setup.work / "pfd.txt", setup.vdd)


def read_reset_width(path, vdd):
    time, columns = read_wrdata(path)
    if not isinstance(columns, dict) or not {"v(upg)", "v(dng)"} <= set(columns):
        raise BenchError(f"{path} lacks v(upg) or v(dng)")
    widths = []
    for name in ("v(upg)", "v(dng)"):
        pulses = pulse_widths(time, columns[name], vdd / 2)
        if pulses.size < 1:
            raise BenchError(f"pfd: no pulse on {name} with the detector enabled")
        widths.append(float(np.mean(pulses)))
    print(f"# pfd: up {widths[0] * 1e12:.1f} ps, dn {widths[1] * 1e12:.1f} ps at zero phase error",
          file=sys.stderr)
    return float(np.mean(widths))


def receiver_deck(setup, name):
    period = 1 / F_REF
    edges = np.arange(1e-9, RX_STOP, period)
    return [f"hoarlo jitter {name}", *supply_lines(setup), "",
            f"vhost host 0 pwl({reference_pwl(edges, RX_STOP)})",
            "rhost host ref_in 50",
            "xrx ref_in ref_clk vddd 0 hoarlo_refrx",
            "* the detector as the receiver's load, held in reset",
            "vpfden pfd_en 0 0", "vguard guard_en 0 0", "vfb fb_clk 0 0",
            "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
            "cup up 0 10f", "cdn dn 0 10f",
            ".option method=trap", "", *control_head(),
            "save v(xrx.in1) v(xrx.out1) v(ref_clk)",
            f"tran 5p {RX_STOP:.6e} 0 {RX_STEP:g}",
            f"wrdata {name}.txt v(xrx.in1) v(xrx.out1) v(ref_clk)", ".endc", ".end"]


def receiver_frozen_deck(setup, name):
    """Receiver frozen with out1 at mid-supply on its way up, out2 still high."""
    return [f"hoarlo jitter {name}", *supply_lines(setup), "",
            "vhost host 0 dc 0.8 ac 1", "rhost host ref_in 50",
            "xrx ref_in ref_clk vddd 0 hoarlo_refrx",
            "vpfden pfd_en 0 0", "vguard guard_en 0 0", "vfb fb_clk 0 0",
            "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
            "cup up 0 10f", "cdn dn 0 10f",
            "* out2 holds its state until out1 has crossed, and the input edge is a current into in1",
            "vout2 hold2 0 {vdd}", "rout2 xrx.out2 hold2 1m noisy=0",
            "iin1 0 xrx.in1 dc 0",
            "", *control_head(),
            "dc iin1 -30u 30u 0.05u",
            f"wrdata {name}_dc.txt v(xrx.in1) v(xrx.out1)",
            "let half = v(vddd) / 2",
            "meas dc drive when v(xrx.out1)=half cross=1",
            "let current = drive",
            "echo \"rx_drive = $&current\"",
            "alter iin1 dc = $&current",
            "op",
            "echo \"rx_out1 = $&v(xrx.out1)\"",
            "noise v(xrx.out1) vhost dec 10 1e3 1e11",
            "setplot previous", f"wrdata {name}.txt onoise_spectrum",
            ".endc", ".end"]


def crossing_slope(time, values, at):
    """dv/dt of a sampled waveform at the given times, over the samples either side."""
    index = np.clip(np.searchsorted(time, at), 1, time.size - 1)
    return (values[index] - values[index - 1]) / (time[index] - time[index - 1])


def receiver_jitter(setup, runs):
    """Edge jitter of ref_clk from the receiver's first stage.

    out1's noise at the frozen crossing is referred to in1 by the stage's DC
    gain there and divided by in1's slew at the crossing in the transient.
    Referring it by the DC gain keeps the noise that the stage's own
    bandwidth passes, where the large gain at a frozen threshold would
    overstate the swing of a crossing that lasts tens of picoseconds.
    """
    runs.many([("rxtran", receiver_deck(setup, "rxtran")),
               ("rxnoise", receiver_frozen_deck(setup, "rxnoise"))])
    sweep, dc = read_wrdata(setup.work / "rxnoise_dc.txt")
    if not isinstance(dc, dict) or "v(xrx.out1)" not in dc or "v(xrx.in1)" not in dc:
        raise BenchError("rxnoise_dc.txt lacks v(xrx.in1) or v(xrx.out1)")
    level = setup.vdd / 2
    order = np.argsort(dc["v(xrx.in1)"])
    in1, out1 = dc["v(xrx.in1)"][order], dc["v(xrx.out1)"][order]
    middle = crossings(in1, out1, level, "both")
    if middle.size != 1:
        raise BenchError(f"rxnoise: out1 crosses mid-supply {middle.size} times over the sweep")
    threshold = float(middle[0])
    gain = abs(float(crossing_slope(in1, out1, middle)[0]))

    # in1 passes the threshold on the way to each rising out1 edge
    time, columns = read_wrdata(setup.work / "rxtran.txt")
    if not isinstance(columns, dict) or "v(xrx.out1)" not in columns or "v(xrx.in1)" not in columns:
        raise BenchError("rxtran.txt lacks v(xrx.in1) or v(xrx.out1)")
    rises = crossings(time, columns["v(xrx.out1)"], level, "rise")
    rises = rises[rises > RX_STOP - 1.5 / F_REF]
    passes = crossings(time, columns["v(xrx.in1)"], threshold, "both")
    if rises.size < 1 or passes.size < 1:
        raise BenchError("rxtran: no rising out1 edge or in1 threshold crossing in its last period and a half")
    causes = np.array([passes[passes < rise][-1] for rise in rises if np.any(passes < rise)])
    if causes.size == 0 or np.any(rises[-causes.size:] - causes > 0.5e-9):
        raise BenchError("rxtran: a rising out1 edge has no in1 crossing within 0.5 ns before it")
    slew = abs(float(np.mean(crossing_slope(time, columns["v(xrx.in1)"], causes))))

    text = (setup.work / "rxnoise.log").read_text(errors="replace")
    out1_frozen = echoed(text, "rx_out1", "rxnoise")
    if abs(out1_frozen - level) > 0.05:
        raise BenchError(f"rxnoise: out1 frozen at {out1_frozen:.3f} V, not at mid-supply")
    frequency, density = density_file(setup.work / "rxnoise.txt")
    sigma_out = math.sqrt(float(np.trapezoid(density ** 2, frequency)))
    sigma = sigma_out / gain / slew
    print(f"# receiver: in1 slew {slew / 1e9:.2f} V/ns at {threshold:.3f} V, gain {gain:.1f}, out1 noise "
          f"{sigma_out * 1e6:.1f} uV rms, {sigma * 1e15:.1f} fs an edge", file=sys.stderr)
    return sigma


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def divider_sigma(folder, loop):
    """Jitter of the CML divide-by-4 at the detector, from the div_noise points and the divider budget."""
    try:
        points = [divjitter.read_noise_file(path) for path in divjitter.expand_paths([folder])]
        latch = divjitter.build_latch(points)
        budget = divjitter.divider_budget(latch, divjitter.Loop.from_components(
            loop.kvco, loop.icp, loop.r, loop.c1, loop.c2, loop.n), ref_frequency=loop.fref)
    except (divjitter.NoiseFileError, ValueError) as error:
        raise BenchError(f"divider budget: {error}") from error
    print(f"# divider: {budget.divider_sigma * 1e15:.1f} fs at the detector, "
          f"{budget.output_sigma * 1e15:.1f} fs at the output", file=sys.stderr)
    return budget.divider_sigma, budget.output_sigma


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def reference_noise(frequency, floor_dbc=REF_FLOOR_DBC, at_10k_dbc=REF_10K_DBC):
    """Assumed L(f) of the host reference: a floor plus a 1/f part that reaches at_10k_dbc at 10 kHz."""
    frequency = np.asarray(frequency, dtype=float)
    floor = 10 ** (floor_dbc / 10)
    close = max(10 ** (at_10k_dbc / 10) - floor, 0.0)
    return floor + close * 1e4 / frequency


def interpolate_density(frequency, source_frequency, density):
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(np.maximum(density, 1e-300))))


@dataclass
class Measured:
    """Everything the estimate takes from simulation at one corner."""
    point: RingPoint
    ring: RingNoise
    kicks: KickSet
    bias_frequency: np.ndarray
    bias_density: np.ndarray
    pump: Pump
    reset: float
    filter: Filter
    receiver_sigma: float
    divider_sigma: float
    icp_code: int


def measure(setup, workers=2, divider=None):
    """Run every deck of the estimate at setup's corner.

    divider is the divide-by-4's jitter at the detector (s rms) where the
    caller has it already, otherwise the div_noise deck is run for it.
    """
    preset = PRESETS.get(setup.corner)
    if preset is None:
        raise BenchError(f"no band preset for corner {setup.corner}")
    setup.work.mkdir(parents=True, exist_ok=True)
    with Runs(setup, workers) as runs:
        # the divider's deck is the longest, so it starts first and runs beside the rest
        divider_run = runs.submit_divider() if divider is None and workers > 1 else None
        vco = write_vco(setup)
        point = ring_gain(setup, runs, vco, preset.band, preset.vctrl)
        code = int(np.clip(round(ICP_DESIGN * DIVIDE / point.kvco / ICP_STEP), 1, 63))
        kicks = kick_set(setup, runs, vco, point)
        ring, bias_frequency, bias_density = frozen_noise(setup, runs, vco, point, kicks)
        pump, reset = pump_noise(setup, runs, code, point.vctrl)
        filt = filter_noise(setup, runs, point.vctrl)
        receiver = receiver_jitter(setup, runs)
        if divider is None:
            (divider_run or runs.submit_divider()).result()
            loop = loopnoise.Loop(pump.icp, point.kvco, filt.r, filt.c1, filt.c2, DIVIDE, F_REF)
            divider, _ = divider_sigma(setup.work / "divnoise", loop)
    return Measured(point, ring, kicks, bias_frequency, bias_density, pump, reset, filt,
                    receiver, divider, code)


def spectra(measured, loop, frequency, reference_floor=REF_FLOOR_DBC, reference_10k=REF_10K_DBC):
    """Closed-loop L(f) at the output by source."""
    high_pass = np.abs(loop.high_pass(frequency)) ** 2
    low_pass = np.abs(loop.low_pass(frequency)) ** 2
    ring = measured.ring
    pump_density = loopnoise.gated_noise(frequency, measured.pump.frequency, measured.pump.on_density,
                                         measured.reset * loop.fref, loop.fref)
    bias_density = interpolate_density(frequency, measured.bias_frequency, measured.bias_density)
    return {
        "ring": (isf.ring_phase_noise(frequency, ring.white, ring.flicker)
                 + isf.frequency_noise(frequency, ring.tail / frequency)) * high_pass,
        "bias": isf.frequency_noise(frequency, measured.point.dfdv_ib ** 2 * bias_density) * high_pass,
        "pump": 0.5 * pump_density * np.abs(loop.pump(frequency)) ** 2,
        "resistor": 0.5 * measured.filter.resistor_density * np.abs(loop.resistor(frequency)) ** 2,
        "receiver": loopnoise.sampled_edge_noise(frequency, measured.receiver_sigma, loop.fref) * low_pass,
        "divider": loopnoise.sampled_edge_noise(frequency, measured.divider_sigma, loop.fref) * low_pass,
        "reference": reference_noise(frequency, reference_floor, reference_10k) * low_pass,
    }


def estimate(measured, icp=None, kvco=None, r=None, c1=None, c2=None, n=DIVIDE, fref=F_REF,
             low=loopnoise.BAND_LOW, high=loopnoise.BAND_HIGH):
    """Integrated jitter (ps rms) in total and by source.

    Any loop value left as None is the simulated one: the pump current at
    the trim code, Kvco of the ring pair, and R, C1 and C2 (with the
    varactors) fitted to the filter's impedance. The result holds
    jitter_ps, sources_ps, the offsets and L(f) by source (frequency, ssb),
    the loop and its bandwidth_hz.
    """
    loop = loopnoise.Loop(icp if icp is not None else measured.pump.icp,
                          kvco if kvco is not None else measured.point.kvco,
                          r if r is not None else measured.filter.r,
                          c1 if c1 is not None else measured.filter.c1,
                          c2 if c2 is not None else measured.filter.c2, n, fref)
    frequency = loopnoise.frequency_grid(low, high)
    by_source = spectra(measured, loop, frequency)
    carrier = n * fref
    jitter = {name: loopnoise.integrated_jitter(frequency, ssb, carrier, low, high) * 1e12
              for name, ssb in by_source.items()}
    total = loopnoise.integrated_jitter(frequency, sum(by_source.values()), carrier, low, high) * 1e12
    return {"jitter_ps": total, "sources_ps": jitter, "frequency": frequency, "ssb": by_source,
            "loop": loop, "bandwidth_hz": loop.bandwidth()}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    frequency = result["frequency"]
    for name, ssb in result["ssb"].items():
        if np.any(ssb > 0):
            axes.semilogx(frequency, 10 * np.log10(np.maximum(ssb, 1e-30)),
                          label=f"{name} ({result['sources_ps'][name]:.2f} ps)")
    axes.semilogx(frequency, 10 * np.log10(sum(result["ssb"].values())), "k", linewidth=2,
                  label=f"total ({result['jitter_ps']:.2f} ps)")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise at 3.2 GHz by source, estimate ({corner}, schematic)", fontsize=9)
    generator = "Generated by python3 -m hoarlo.bench.jitter --plot"
    figure.text(0.99, 0.01, generator, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": generator})


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.jitter")
    parser.add_argument("--icp", type=float, help="trimmed pump current (A), default the simulated one")
    parser.add_argument("--plot", type=Path, help="write a PNG of phase noise by source")
    args = parser.parse_args(argv)

    try:
        setup = ngspice.environment_setup(CELLS)
        measured = measure(setup)
        result = estimate(measured, icp=args.icp)
        if args.plot:
            plot(result, args.plot, setup.corner)
    except (BenchError, WaveError, loopnoise.LoopError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    loop = result["loop"]
    ring = measured.ring
    print(f"# loop: Icp {loop.icp * 1e6:.2f} uA (code {measured.icp_code}), Kvco {loop.kvco / 1e6:.1f} MHz/V, "
          f"R {loop.r / 1e3:.2f} kohm, C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF, "
          f"bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz", file=sys.stderr)
    print("# ring h_rms " + " ".join(f"{value * 1e-15:.4f}" for value in ring.gamma_rms)
          + " rad/fC, h_dc " + " ".join(f"{value * 1e-15:.4f}" for value in ring.gamma_dc) + " rad/fC",
          file=sys.stderr)
    print(f"# ring white {ring.white:.4g}, flicker {ring.flicker:.4g} Hz, tail flicker {ring.tail:.4g} Hz^2",
          file=sys.stderr)
    for device, share in ring.largest_flicker:
        print(f"# ring flicker {device}: {share:.3e}", file=sys.stderr)
    print(f"# reference assumed: {REF_FLOOR_DBC:g} dBc/Hz floor, {REF_10K_DBC:g} dBc/Hz at 10 kHz, "
          f"100 MHz", file=sys.stderr)
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, value in result["sources_ps"].items():
        print(f"pn_{name}_ps = {value:.4f}")
    print(f"kvco_mhz_v = {loop.kvco / 1e6:.2f}")
    print(f"icp_ua = {loop.icp * 1e6:.3f}")
    print(f"bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.4f}")
    print(f"jitter_cpu_minutes = {cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
