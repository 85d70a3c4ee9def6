# ============================================================================
# model.py   Real-number model fitted to the transistor blocks
# ============================================================================

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from hoarlo import modelfit, trim
from hoarlo.bench import jitter, ngspice, temphold
from hoarlo.bench.loop import receiver_delays
from hoarlo.bench.ngspice import BenchError
from hoarlo.bench.spur import varactor_lines
from hoarlo.loopnoise import LoopError
from hoarlo.modelfit import ModelFitError
from hoarlo.waves import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
WORKERS        = 2
VMID           = modelfit.VMID
BANDS          = modelfit.BANDS
MODES          = modelfit.MODES
F_REF          = modelfit.F_REF

RING_RISES     = 8          # the period runs from rise 5 to rise 8, as in the vco bench
CYCLE_STEPS    = 50
STOP_PERIODS   = 7.2        # the eighth rise comes by 6.7 periods (vco bench)
BOUND_MARGIN   = 0.05       # vmid runs, around the first guess
SHAPE_MARGIN   = 0.03       # whole-band runs, around the guess from the vmid frequency
SHAPE_GAIN     = 0.055      # Kvco over f, per GHz of f (vco bench: 251 MHz/V at 2.26 GHz)
SHAPE_FLAT     = 0.45       # V from vmid, beyond which the curve is taken as flat
RING_RETRIES   = 2
RING_STOPS     = (r"timestep too small", r"simulation\(s\) aborted")
SHAPE_POINTS   = (0.5, 0.9, 1.05, 1.4, 1.6, 1.8)   # and vdda - 0.5
WINDOW_TOP     = 0.5        # below vdda

# vmid frequency of band 0 and the band bank's unit, from earlier runs of this bench
BAND0_GUESS    = {"typical": 4.13e9, "slow": 3.42e9, "fast": 4.92e9}
BAND_UNIT      = 0.053

CHAIN_STOP     = 8e-9
CHAIN_STEP     = 1 / (CYCLE_STEPS * 3.6e9)
DELAY_SETTLE   = 4e-9
DIV58_CLOCK_PINS = 15e-15   # clock pins of the modulus and gate flip-flops, estimate
DELAY_MODULUS  = 3          # M = 8, N = 32
RETIME_EDGE    = 60e-12
RETIME_STEP    = 20e-12
RETIME_STOP    = 13e-9

PUMP_VCTRL     = VMID
PUMP_START     = 25         # lead window, whose operating point converges from scratch
PUMP_WINDOW    = 300e-9
PUMP_LAST      = 1.2e-6
PUMP_READ      = 20e-9      # mean over the window's last 20 ns, against the 20 ns before
PUMP_SETTLED   = 0.002      # of the current, and PUMP_FLOOR besides
PUMP_FLOOR     = 20e-9      # 0.5% of one 4 uA unit, for code 1
PUMP_EDGE      = 100e-12
PUMP_STEP      = 2.5e-9
PRESET_LOW     = trim.PRESET_LOW
PRESET_HIGH    = trim.PRESET_HIGH

FILTER_TOP     = 1e8

LEAD_CODE      = 16         # a listed code at every corner
LEAD_S         = 1.5e-9     # ref_clk ahead in the first cycle, fb_clk in the second
LEAD_FIRST     = 5e-9
LEAD_STOP      = 17e-9
LEAD_STEP      = 10e-12
TAP_SELECT     = {"low": (1, 0), "mid": (0, 0), "high": (0, 1)}   # psel0, psel1

# Not measured here. The window is the delay of the detector's lock-window
# path (design note of hoarlo_pfd); the rest are the planning estimates of
# the logic bench's parameter file.
PFD_WINDOW_S   = 4.7e-10
PRESET_TAU_S   = 5.1e-8
READY_DELAY_S  = 1.0e-6
RING_SETTLE_S  = 2.0e-8

RING_LOADED    = {"ib_vco", "ib_buf", "ib_div1", "ib_drv"}
DELAY_LOADED   = {"ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_lvl", "ib_drv"}
MORE_CELLS     = ("hoarlo_ring_stage", "hoarlo_lvlshift", "hoarlo_div58")
SOURCES        = ("rtl/hoarlo_*.sv", "model/hoarlo_*.sv", "model/tb_model_run.sv")


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

@dataclass
class RingJob:
    name: str
    band: int
    vctrl: float
    low: float      # bounds of the expected frequency (Hz)
    high: float
    steps: int = CYCLE_STEPS

    @property
    def step(self):
        return 1 / (self.steps * self.high)

    @property
    def stop(self):
        return STOP_PERIODS / self.low


def oscillator_lines():
    """Ring, clock buffer and the stages behind it, with the top level's wire estimates."""
    return [
        "xvco vctrl band0 band1 band2 band3 band4 vco_en ib_vco vcop vcon vdda vddd 0 hoarlo_vco",
        "xbuf vcop vcon ib_buf divp divn drvp drvn vdda 0 hoarlo_vcobuf",
        "xdiv1 divp divn div2p div2n ib_div1 vdda 0 hoarlo_cmldiv2",
        "xdrv drvp drvn drv_en ib_drv clk_p clk_n vdda vddd 0 hoarlo_cmldrv",
        "cwvcp vcop 0 8f",
        "cwvcn vcon 0 8f",
        "cwdvp divp 0 15f",
        "cwdvn divn 0 15f",
        "cwdrp drvp 0 23f",
        "cwdrn drvn 0 23f",
        "cwd2p div2p 0 8f",
        "cwd2n div2n 0 8f",
        "cloadp clk_p 0 40f",
        "cloadn clk_n 0 40f",
        "vven vco_en 0 {vdd}",
        "vden drv_en 0 {vdd}",
        "* kicks off the balanced operating point of the ring and the first latch",
        "ikring vcop 0 pulse(0 200u 10p 20p 20p 100p 1)",
        "ikdiv1 div2p 0 pulse(0 100u 10p 20p 20p 100p 1)",
    ]


def deck_tail(setup):
    return ["", *jitter.bias_start_lines(),
            # 1 Tohm from every node, as in the spur and jitter oscillator runs
            ".option method=trap rshunt=1e12", "", *jitter.control_head()]


def band_alters(band, vdd):
    return [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0:g}" for bit in range(5)]


def ring_deck(setup, vco, name, jobs, temp=None):
    """One deck that runs its ring jobs one after the other, each from its own operating point.

    A temperature given overrides the header's, on a line after it.
    """
    lines = [f"hoarlo model {name}", *jitter.supply_lines(setup, f".include {vco}"),
             *([] if temp is None else [f".temp {temp:g}"]), *jitter.bias_lines(RING_LOADED), "",
             f"vctl vctrl 0 {jobs[0].vctrl:.6f}",
             *jitter.level_lines("band", jobs[0].band, 5, setup.vdd),
             *oscillator_lines(),
             "* input of the second divider stage",
             "cdivp div2p 0 20f",
             "cdivn div2n 0 20f",
             *deck_tail(setup),
             "save v(vcop) v(vcon) v(vbg)"]
    for job in jobs:
        lines += [*band_alters(job.band, setup.vdd),
                  f"alter vctl dc={job.vctrl:.6f}",
                  f"tran {job.step:.4e} {job.stop:.4e} 0 {job.step:.4e}",
                  f"wrdata {job.name}.txt v(vcop) v(vcon) v(vbg)",
                  "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return lines


def ring_result(setup, job):
    """Frequency of one ring job, or the reason why it must run again."""
    try:
        time, columns = read_wrdata(setup.work / f"{job.name}.txt")
    except WaveError:
        return "stopped"
    if not isinstance(columns, dict):
        raise BenchError(f"{job.name}.txt has no vector names")
    if time[-1] < job.stop * 0.999:
        return "stopped"
    jitter.check_bias(columns, job.name)
    edges = jitter.ring_edges(time, columns, job.name, pair=("v(vcop)", "v(vcon)"))
    if edges.size < RING_RISES:
        return "slow"
    frequency = (RING_RISES - 5) / (edges[RING_RISES - 1] - edges[4])
    if frequency > job.high:
        return "fast"
    return float(frequency)


def last_job_stopped(text):
    """True when ngspice's only complaint after its last aborted tran is the empty batch run.

    ngspice exits with 1 when the deck's last tran stops with "timestep too
    small", and ring_result then sends that job to run again like any other.
    """
    end = text.rfind("simulation(s) aborted")
    if end < 0:
        return False
    errors = re.findall(r"^\s*Error\b.*$", text[end:], flags=re.I | re.M)
    return bool(errors) and all("incomplete or empty netlist" in line for line in errors)


def run_ring_deck(setup, name, lines):
    """One ring deck in batch mode; a job that stops early is left to ring_result.

    The same deck stopped one job with "timestep too small" at a ring HBT
    in one of two runs at typical, because ngspice's step sequence is not
    the same from run to run. Such a job runs again at twice the steps a
    cycle, and every other failure of the deck fails the bench.
    """
    deck = setup.work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = setup.work / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.work,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    checked = text
    if last_job_stopped(text):
        end = text.rfind("simulation(s) aborted")
        checked = text[:end] + re.sub(r"^\s*Error: incomplete or empty netlist.*$", "", text[end:],
                                      flags=re.I | re.M)
    elif result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for pattern in ngspice.FAILURES:
        if pattern in RING_STOPS:
            continue
        match = re.search(pattern, checked, flags=re.I | re.M)
        if match:
            raise BenchError(f"ngspice reported '{match.group(0).strip()}' on {deck.name}, see {log}")
    return text


def run_parallel(tasks):
    """Callables side by side, each running at most one single-threaded ngspice deck."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def run_rings(setup, vco, jobs, prefix, extra=(), temp=None):
    """Ring jobs in WORKERS decks beside the extra tasks; jobs that need it run again.

    Returns the (band, vctrl, frequency) points and the results of the extra tasks.
    """
    results = {}
    pending = list(jobs)
    extra_results = []
    for attempt in range(RING_RETRIES + 1):
        if not pending:
            break
        groups = [pending[index::WORKERS] for index in range(WORKERS)]
        decks = [(f"{prefix}{attempt}{index}", group) for index, group in enumerate(groups) if group]
        tasks = [lambda name=name, group=group: run_ring_deck(setup, name, ring_deck(setup, vco, name, group, temp))
                 for name, group in decks]
        done = run_parallel(tasks + (list(extra) if attempt == 0 else []))
        if attempt == 0:
            extra_results = done[len(tasks):]
        retry = []
        for job in pending:
            outcome = ring_result(setup, job)
            if isinstance(outcome, float):
                results[job.name] = (job.band, job.vctrl, outcome)
                continue
            if outcome == "stopped":
                again = replace(job, name=f"{job.name}r", steps=2 * job.steps)
            else:
                again = replace(job, name=f"{job.name}r", low=job.low * 0.8, high=job.high * 1.25)
            retry.append(again)
            print(f"# {job.name}: {outcome}, run again", file=sys.stderr)
        pending = retry
    if pending:
        raise BenchError(f"ring runs {', '.join(job.name for job in pending)} found no frequency "
                         f"after {RING_RETRIES} reruns")
    return list(results.values()), extra_results


def vmid_jobs(corner):
    first = BAND0_GUESS.get(corner)
    if first is None:
        raise BenchError(f"no band guess for corner {corner}")
    jobs = []
    for band in range(BANDS):
        guess = first / (1 + BAND_UNIT * band)
        jobs.append(RingJob(f"vmid{band:02d}", band, VMID, guess * (1 - BOUND_MARGIN),
                            guess * (1 + BOUND_MARGIN)))
    return jobs


def shape_jobs(setup, bands, centre):
    """Whole-band points, bounded by a gain that grows with the frequency and flattens past 0.45 V from vmid.

    Every point of a band, vmid too, shares the band's step limit, as in
    the vco bench, so that the integration error of trap is nearly the same
    at neighbouring points and drops out of the slopes. The vmid point of
    the vmid decks differed from its neighbours' error by about 0.15% and
    moved the fitted Kvco at slow by 13%.
    """
    top = round(setup.vdda - WINDOW_TOP, 4)
    jobs = []
    for band in bands:
        f_mid = centre[band]
        relative = SHAPE_GAIN * f_mid / 1e9
        high = f_mid * (1 + SHAPE_MARGIN + 1.5 * relative * SHAPE_FLAT)
        for vctrl in sorted((*SHAPE_POINTS, VMID, top)):
            offset = float(np.clip(vctrl - VMID, -SHAPE_FLAT, SHAPE_FLAT))
            low = f_mid * (1 + relative * offset - SHAPE_MARGIN - relative * abs(offset) / 2)
            jobs.append(RingJob(f"shape{band:02d}_{int(round(vctrl * 1000)):04d}", band, vctrl, low, high))
    return jobs


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def chain_deck(setup, vco, name, band):
    """Ring to div4_clk through the buffer, both CML dividers and the level shifter.

    div4_clk carries its wire and the clock pins of hoarlo_div58 as a
    capacitor, because the kit flip-flops of hoarlo_div58 made a step four
    times as costly; the divider's own delay has a deck of its own.
    """
    return [f"hoarlo model {name}", *jitter.supply_lines(setup, f".include {vco}"),
            *jitter.bias_lines(DELAY_LOADED), "",
            f"vctl vctrl 0 {VMID:.6f}",
            *jitter.level_lines("band", band, 5, setup.vdd),
            *oscillator_lines(),
            "xdiv2 div2p div2n div4p div4n ib_div2 vdda 0 hoarlo_cmldiv2",
            "xlvl div4p div4n ib_lvl div4_clk vdda vddd 0 hoarlo_lvlshift",
            "cwd4p div4p 0 8f",
            "cwd4n div4n 0 8f",
            "cwdiv4 div4_clk 0 23f",
            f"cclock div4_clk 0 {DIV58_CLOCK_PINS:g}",
            "ikdiv2 div4p 0 pulse(0 100u 10p 20p 20p 100p 1)",
            *deck_tail(setup),
            "save v(vcop) v(vcon) v(divp) v(divn) v(div2p) v(div2n) v(div4p) v(div4n) v(div4_clk) v(vbg)",
            f"tran {CHAIN_STEP:.4e} {CHAIN_STOP:.4e} 0 {CHAIN_STEP:.4e}",
            f"wrdata {name}.txt v(vcop) v(vcon) v(divp) v(divn) v(div2p) v(div2n) v(div4p) v(div4n) "
            "v(div4_clk) v(vbg)",
            "rusage all", ".endc", ".end"]


def retime_deck(setup, name):
    """hoarlo_div58 at modulus 8, clocked at 800 MHz through two kit inverters, into the detector."""
    period = 4 / 3.2e9
    return [f"hoarlo model {name}", *jitter.supply_lines(setup), "",
            "vdrv vdrv 0 {vdd}",
            f"vclk clk_src 0 pulse(0 {{vdd}} {period / 2:.4e} {RETIME_EDGE:g} {RETIME_EDGE:g} "
            f"{period / 2 - RETIME_EDGE:.4e} {period:.4e})",
            f"rclk clk_src clk_r {jitter.PFD_DRIVE_R}",
            "xclk1 clk_b clk_r vdrv 0 sg13g2_inv_1",
            "xclk2 div4_clk clk_b vdrv 0 sg13g2_inv_1",
            "cwdiv4 div4_clk 0 23f",
            "xdiv58 div4_clk mod0 mod1 fb_clk cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3 vddd 0 hoarlo_div58",
            *jitter.level_lines("mod", DELAY_MODULUS, 2, setup.vdd),
            "vcnten cnt_en 0 0",
            "vcntclr cnt_clr 0 {vdd}",
            "cwfb fb_clk 0 30f",
            "* the detector as the divider's load, held in reset",
            "vrefc ref_clk 0 0", "vpfden pfd_en 0 0", "vguard guard_en 0 0",
            "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
            "cup up 0 15f", "cdn dn 0 15f",
            ".option method=trap", "", *jitter.control_head(),
            "save v(div4_clk) v(fb_clk)",
            f"tran {RETIME_STEP:.4e} {RETIME_STOP:.4e} 0 {RETIME_STEP:.4e}",
            f"wrdata {name}.txt v(div4_clk) v(fb_clk)",
            "rusage all", ".endc", ".end"]


def retime_delay(time, columns, vdd, name="retime"):
    """div4_clk rising edge to the fb_clk rising edge that it clocks."""
    if not isinstance(columns, dict) or not {"v(div4_clk)", "v(fb_clk)"} <= set(columns):
        raise BenchError(f"{name} lacks v(div4_clk) or v(fb_clk)")
    clock = crossings(time, columns["v(div4_clk)"], vdd / 2, "rise")
    fb = crossings(time, columns["v(fb_clk)"], vdd / 2, "rise")
    fb = fb[fb > clock[0]] if clock.size else fb
    if fb.size == 0 or clock.size < 2:
        raise BenchError(f"{name}: no fb_clk rising edge after a div4_clk edge")
    period = float(np.median(np.diff(clock)))
    return float(np.mean([edge - cause(clock, edge, period, "fb_clk") for edge in fb]))


def cause(edges, at, limit, stage):
    """The last input crossing before at, which must lie less than limit before it."""
    earlier = edges[edges < at]
    if earlier.size == 0:
        raise BenchError(f"divider delay: no input crossing before the {stage} edge at {at * 1e9:.3f} ns")
    if at - earlier[-1] >= limit:
        raise BenchError(f"divider delay: the {stage} edge follows its input by "
                         f"{(at - earlier[-1]) * 1e12:.0f} ps, too long to pair its edges")
    return float(earlier[-1])


def chain_delay(time, columns, vdd, name="chain"):
    """Ring crossing to div4_clk rising edge, traced back stage by stage through the chain.

    Each stage's output edge is paired with the last input crossing before
    it, which holds while the stage is faster than half its input period.
    """
    if not isinstance(columns, dict):
        raise BenchError(f"{name} has no vector names")

    def vector(node):
        if f"v({node})" not in columns:
            raise BenchError(f"{name} wrote no vector v({node})")
        return columns[f"v({node})"]

    def pair(positive, negative):
        return crossings(time, vector(positive) - vector(negative), 0.0, "both")

    ring = pair("vcop", "vcon")
    settled = ring[ring > DELAY_SETTLE]
    if settled.size < 8:
        raise BenchError(f"{name}: the ring made {settled.size} crossings after "
                         f"{DELAY_SETTLE * 1e9:g} ns")
    period = 2 * float(np.median(np.diff(settled)))
    # input of each stage from div4_clk back to the ring, with the pairing limit
    chain = [("level shifter", pair("div4p", "div4n"), 2 * period),
             ("second divider", pair("div2p", "div2n"), period),
             ("first divider", pair("divp", "divn"), period / 2),
             ("buffer", ring, period / 2)]
    outputs = crossings(time, vector("div4_clk"), vdd / 2, "rise")
    outputs = outputs[outputs > DELAY_SETTLE]
    if outputs.size == 0:
        raise BenchError(f"{name}: no div4_clk rising edge after {DELAY_SETTLE * 1e9:g} ns")
    totals = []
    for edge in outputs:
        at = edge
        for stage, edges, limit in chain:
            at = cause(edges, at, limit, stage)
        totals.append(edge - at)
    return float(np.mean(totals))


# ----------------------------------------------------------------------------
# Pump, filter, receiver and detector
# ----------------------------------------------------------------------------

def forced_pump_lines(vctrl):
    """hoarlo_cp enabled, its output held at vctrl through a current meter, and the run's options."""
    return ["vcpen cp_en 0 {vdd}", "vpre preset_en 0 0", "vps0 psel0 0 0", "vps1 psel1 0 0",
            "xcp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp",
            "+ vctrl vctrl vdda vddd 0 hoarlo_cp",
            f"vctl vforce 0 {vctrl:g}", "vmeter vforce vctrl 0",
            "", *jitter.bias_start_lines(), ".option method=trap rshunt=1e12", "",
            *jitter.control_head()]


def pump_deck(setup, name, codes, side):
    """One side of the pump stepped through the codes, highest first, with vctrl held at vmid.

    The run starts from the operating point at PUMP_START, because those of
    the end codes do not converge from scratch at typical. Each code is held for PUMP_WINDOW, because turning a bit on charges its
    unit gates from vbn, and the current settles over about 100 ns. The
    first code, which turns on three bits from PUMP_START, and the lowest,
    last, are held for PUMP_LAST, because the up current of code 63 still
    moved by 0.26% and the dn current of code 1 by 0.7% in the last 20 ns
    of 300 ns (typical and fast). An
    operating point for each code was tried first and needed gmin stepping
    at every code at slow, where one fell back to ngspice's transient op and
    gave code 8 5% low.
    """
    vdd = setup.vdd
    edges = [PUMP_WINDOW, *pump_ends(codes)[:-1]]

    def bit_source(bit):
        levels = [vdd * ((code >> bit) & 1) for code in (PUMP_START, *codes)]
        points = [f"0 {levels[0]:g}"]
        for edge, before, after in zip(edges, levels, levels[1:]):
            if before != after:
                points += [f"{edge:.4e} {before:g}", f"{edge + PUMP_EDGE:.4e} {after:g}"]
        return f"vicp{bit} icp{bit} 0 pwl({' '.join(points)})"

    return [f"hoarlo model {name}", *jitter.supply_lines(setup), "", *jitter.bias_lines({"ib_cp"}),
            *[bit_source(bit) for bit in range(6)],
            f"vup up 0 {vdd if side == 'up' else 0:g}",
            f"vdn dn 0 {vdd if side == 'dn' else 0:g}",
            *forced_pump_lines(PUMP_VCTRL),
            "save i(vmeter) v(vbg)",
            f"tran 10p {pump_ends(codes)[-1]:.4e} 0 {PUMP_STEP:g}",
            f"wrdata {name}.txt i(vmeter) v(vbg)",
            "rusage all", ".endc", ".end"]


def pump_ends(codes):
    """End time of each code's window, after the lead window at PUMP_START."""
    windows = [PUMP_WINDOW, PUMP_LAST] + [PUMP_WINDOW] * (len(codes) - 2) + [PUMP_LAST]
    return np.cumsum(windows[:len(codes) + 1])[1:]


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pump_currents(time, columns, codes, side, name):
    """Current that one side pushes into vctrl at the end of each code's window.

    The meter carries what the pump takes from vctrl, so the up current is
    its negative.
    """
    if not isinstance(columns, dict) or "i(vmeter)" not in columns or "v(vbg)" not in columns:
        raise BenchError(f"{name} lacks i(vmeter) or v(vbg)")
    jitter.check_bias(columns, name)
    ends = pump_ends(codes)
    if time[-1] < ends[-1] * 0.999:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns")
    meter = -columns["i(vmeter)"] if side == "up" else columns["i(vmeter)"]
    currents = {}
    for code, end in zip(codes, ends):
        late = window_mean(time, meter, end - PUMP_READ, end)
        early = window_mean(time, meter, end - 2 * PUMP_READ, end - PUMP_READ)
        if not (math.isfinite(late) and late > 0):
            raise BenchError(f"{name}: code {code} gives a {side} current of {late * 1e6:.3f} uA")
        if abs(late - early) > PUMP_SETTLED * late + PUMP_FLOOR:
            raise BenchError(f"{name}: code {code} still moves from {early * 1e6:.3f} to "
                             f"{late * 1e6:.3f} uA at the end of its window")
        currents[code] = late
    return currents


def measure_codes(setup, runs, codes, name):
    """{code: (up, dn)} of the given codes, the up and dn decks side by side."""
    codes = sorted(set(codes), reverse=True)
    if not codes:
        return {}

    def side_run(side):
        deck = f"{name}_{side}"
        runs.run(deck, pump_deck(setup, deck, codes, side))
        return pump_currents(*read_wrdata(setup.work / f"{deck}.txt"), codes, side, deck)

    up, dn = run_parallel([lambda: side_run("up"), lambda: side_run("dn")])
    return {code: (up[code], dn[code]) for code in codes}


def filter_deck(setup, name, vctrl=VMID):
    """The filter as drawn with the varactors and wires on vctrl, driven by a test current."""
    return [f"hoarlo model {name}", *jitter.supply_lines(setup), "",
            "xlpf vctrl c1top 0 hoarlo_lpf",
            *varactor_lines(),
            "cwvc vctrl 0 38f",
            "cwc1 c1top 0 15f",
            "iin 0 vctrl dc 0 ac 1",
            f"vdc dc 0 {vctrl:.6f}",
            "rdc vctrl dc 1e12 noisy=0",
            "", *jitter.control_head(),
            "op",
            "ac dec 10 1e3 1e9",
            f"wrdata {name}.txt vr(vctrl) vi(vctrl)",
            ".endc", ".end"]


def filter_values(setup, name):
    frequency, columns = read_wrdata(setup.work / f"{name}.txt")
    if not isinstance(columns, dict) or "vr(vctrl)" not in columns or "vi(vctrl)" not in columns:
        raise BenchError(f"{name}.txt lacks the impedance at vctrl")
    return jitter.fit_filter(frequency, columns["vr(vctrl)"] + 1j * columns["vi(vctrl)"], FILTER_TOP)


def lead_deck(setup, name, code=LEAD_CODE):
    """Detector and pump with vctrl held at vmid, ref_clk leading by LEAD_S and then fb_clk."""
    period = 1 / F_REF
    vdd = setup.vdd
    fb_rises = (LEAD_FIRST + LEAD_S, LEAD_FIRST + period - LEAD_S)
    points = ["0 0"]
    for rise in fb_rises:
        fall = rise + period / 2
        points += [f"{rise:.4e} 0", f"{rise + jitter.PFD_EDGE:.4e} {vdd:g}",
                   f"{fall:.4e} {vdd:g}", f"{fall + jitter.PFD_EDGE:.4e} 0"]
    return [f"hoarlo model {name}", *jitter.supply_lines(setup), "", *jitter.bias_lines({"ib_cp"}),
            "vdrv vdrv 0 {vdd}",
            "vguard guard_en 0 0", "vpfden pfd_en 0 pwl(0 0 2n 0 2.05n {vdd})",
            f"vref ref_src 0 pulse(0 {{vdd}} {LEAD_FIRST:.4e} {jitter.PFD_EDGE:g} {jitter.PFD_EDGE:g} "
            f"{period / 2 - jitter.PFD_EDGE:.4e} {period:.4e})",
            f"vfb fb_src 0 pwl({' '.join(points)})",
            f"rref ref_src ref_r {jitter.PFD_DRIVE_R}",
            f"rfb fb_src fb_r {jitter.PFD_DRIVE_R}",
            "xref1 ref_b ref_r vdrv 0 sg13g2_inv_1", "xref2 ref_clk ref_b vdrv 0 sg13g2_inv_1",
            "xfb1 fb_b fb_r vdrv 0 sg13g2_inv_1", "xfb2 fb_clk fb_b vdrv 0 sg13g2_inv_1",
            "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
            *jitter.level_lines("icp", code, 6, vdd),
            *forced_pump_lines(VMID),
            "save v(ref_clk) v(fb_clk) i(vmeter) v(vbg)",
            f"tran {LEAD_STEP:g} {LEAD_STOP:.4e} 0 {LEAD_STEP:g}",
            f"wrdata {name}.txt v(ref_clk) v(fb_clk) i(vmeter) v(vbg)",
            "rusage all", ".endc", ".end"]


def pump_lead_delay(time, columns, vdd, up, dn, name="lead"):
    """Detector input edge to the pump's output current at half its value, mean of up and dn.

    up and dn are the code's settled currents from the pump deck. The
    meter carries what the pump takes from vctrl, so up shows as a negative
    current.
    """
    if not isinstance(columns, dict) or not {"v(ref_clk)", "v(fb_clk)", "i(vmeter)", "v(vbg)"} <= set(columns):
        raise BenchError(f"{name} lacks v(ref_clk), v(fb_clk), i(vmeter) or v(vbg)")
    jitter.check_bias(columns, name)
    if not (up > 0 and dn > 0):
        raise BenchError(f"{name}: pump currents {up} and {dn} A are not usable")
    period = 1 / F_REF
    ref = crossings(time, columns["v(ref_clk)"], vdd / 2, "rise")
    fb = crossings(time, columns["v(fb_clk)"], vdd / 2, "rise")
    ref, fb = ref[ref > LEAD_FIRST - 1e-9], fb[fb > LEAD_FIRST - 1e-9]
    if ref.size < 1 or fb.size < 2:
        raise BenchError(f"{name}: {ref.size} ref_clk and {fb.size} fb_clk edges")
    meter = columns["i(vmeter)"]
    delays = []
    for edge, current, side in ((ref[0], -meter, "up"), (fb[1], meter, "dn")):
        level = 0.5 * (up if side == "up" else dn)
        rises = crossings(time, current, level, "rise")
        rises = rises[(rises > edge) & (rises < edge + period / 4)]
        if rises.size == 0:
            raise BenchError(f"{name}: the {side} current never reaches half of "
                             f"{level * 2e6:.2f} uA after its detector edge")
        delays.append(float(rises[0] - edge))
    return float(np.mean(delays)), delays


def tap_deck(setup, name):
    """Operating points of the preset buffer on the filter at each tap, pump idle."""
    lines = [f"hoarlo model {name}", *jitter.supply_lines(setup), "", *jitter.bias_lines({"ib_cp"}),
             "vup up 0 0", "vdn dn 0 0", "vcpen cp_en 0 0", "vpre preset_en 0 {vdd}",
             "vps0 psel0 0 0", "vps1 psel1 0 0",
             *jitter.level_lines("icp", LEAD_CODE, 6, setup.vdd),
             "xcp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp",
             "+ vctrl c1top vdda vddd 0 hoarlo_cp",
             "xlpf vctrl c1top 0 hoarlo_lpf",
             "", *jitter.bias_start_lines(), ".option rshunt=1e12", "", *jitter.control_head()]
    for tap, (psel0, psel1) in TAP_SELECT.items():
        lines += [f"alter vps0 dc={psel0 * setup.vdd:g}", f"alter vps1 dc={psel1 * setup.vdd:g}", "op",
                  f"echo tap_{tap} $&v(vctrl) $&v(c1top) $&v(vbg)"]
    return lines + [".endc", ".end"]


def preset_taps(text, name="taps"):
    """{tap: vctrl} from the echo lines of the tap deck, each checked against c1top and vbg."""
    taps = {}
    for tap in TAP_SELECT:
        found = re.findall(rf"^tap_{tap}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} results for tap {tap}")
        try:
            vctrl, c1top, vbg = (float(value) for value in found[0])
        except ValueError:
            raise BenchError(f"{name}: tap {tap} result '{' '.join(found[0])}' is not numeric") from None
        if not 1.0 < vbg < 1.4:
            raise BenchError(f"{name}: vbg is {vbg:.3f} V at tap {tap}, so the bias block did not start")
        if abs(vctrl - c1top) > 1e-3:
            raise BenchError(f"{name}: tap {tap} leaves vctrl {vctrl:.4f} V and c1top {c1top:.4f} V apart")
        taps[tap] = vctrl
    if not taps["low"] < taps["mid"] < taps["high"]:
        raise BenchError(f"{name}: taps {taps} are out of order")
    return taps


def reset_width(setup, name):
    """Width of the pump's gated up and dn pulses at zero phase error."""
    time, columns = read_wrdata(setup.work / f"{name}.txt")
    if not isinstance(columns, dict) or not {"v(upg)", "v(dng)"} <= set(columns):
        raise BenchError(f"{name}.txt lacks v(upg) or v(dng)")
    widths = []
    for node in ("v(upg)", "v(dng)"):
        pulses = jitter.pulse_widths(time, columns[node], setup.vdd / 2)
        if pulses.size < 1:
            raise BenchError(f"{name}: no pulse on {node} with the detector enabled")
        widths.append(float(np.mean(pulses)))
    return float(np.mean(widths))


def receiver_delay(setup, name):
    """Delay of ref_clk from the host edge that makes it, once the coupling capacitor has settled."""
    period = 1 / F_REF
    pads = np.arange(1e-9, jitter.RX_STOP, period)
    time, columns = read_wrdata(setup.work / f"{name}.txt")
    if not isinstance(columns, dict) or "v(ref_clk)" not in columns:
        raise BenchError(f"{name}.txt lacks v(ref_clk)")
    edges = crossings(time, columns["v(ref_clk)"], setup.vdd / 2, "rise")
    _, delays = receiver_delays(pads, edges, jitter.RX_STOP, name)
    if delays.size < 2:
        raise BenchError(f"{name}: {delays.size} ref_clk edges")
    return float(delays[-1])


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

@dataclass
class Blocks:
    curve: modelfit.TuningCurve
    points: list
    whole_bands: list
    pump: dict
    reset: float
    receiver: float
    divider: float
    filter: tuple
    pump_delay: float
    taps: dict


def trim_code(curve, band, mode, low=PRESET_LOW, high=PRESET_HIGH):
    """The pump code that the logic's trim will choose in band, from the fitted curve."""
    dcount = trim.count_difference(curve.frequency(band, low), curve.frequency(band, high))
    if dcount <= 0:
        raise BenchError(f"band {band} does not rise from {low} to {high} V")
    return trim.trim_law(modelfit.modulus(mode), dcount, trim_constant())


def tap_code(curve, band, mode, dcount, taps):
    """The trim's code with the corner's taps, from the model's count at the design taps.

    The model presets vctrl to exactly 0.90 and 1.60 V. The count is scaled
    by the fitted curve's rise between the measured taps over its rise
    between the design taps.
    """
    design = float(curve.frequency(band, PRESET_HIGH) - curve.frequency(band, PRESET_LOW))
    measured = float(curve.frequency(band, taps["high"]) - curve.frequency(band, taps["low"]))
    if design <= 0 or measured <= 0 or dcount <= 0:
        raise BenchError(f"band {band} does not rise between the preset taps")
    scaled = round(dcount * measured / design)
    return trim.trim_law(modelfit.modulus(mode), scaled, trim_constant()), scaled


def trim_constant(source=None):
    """Reset value of the logic's trim constant, read from the RTL."""
    try:
        return trim.trim_constant(source)
    except trim.TrimError as error:
        raise BenchError(str(error)) from None


def measure_blocks(setup, codes=()):
    """Every block bench of the fit at setup's corner, at most WORKERS ngspice runs at once."""
    text = setup.netlist.read_text(errors="replace")
    for cell in MORE_CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, flags=re.I | re.M):
            raise BenchError(f"the cell netlist holds no {cell}")
    vco = jitter.write_vco(setup)
    runs = jitter.Runs(setup, 1)

    def filtered():
        runs.run("filter", filter_deck(setup, "filter"))
        return filter_values(setup, "filter")

    def receiver():
        runs.run("rxtran", jitter.receiver_deck(setup, "rxtran"))
        return receiver_delay(setup, "rxtran")

    def reset():
        runs.run("pfd", jitter.pfd_deck(setup, "pfd"))
        return reset_width(setup, "pfd")

    def lead():
        runs.run("lead", lead_deck(setup, "lead"))

    def taps():
        return preset_taps(runs.run("taps", tap_deck(setup, "taps")))

    # the vmid decks go first, and the small decks fill the pool behind them
    points, (filter_fit, rx_delay, reset, _, tap_levels) = run_rings(
        setup, vco, vmid_jobs(setup.corner), "vmid", (filtered, receiver, reset, lead, taps))

    centre = {band: frequency for band, _, frequency in points}
    targets = [modelfit.divide(mode) * F_REF for mode in range(MODES)]
    bands = [min(centre, key=lambda band: abs(centre[band] - target)) for target in targets]
    whole = sorted(set(bands))
    print("# vmid: " + " ".join(f"{band}:{centre[band] / 1e9:.4f}" for band in range(BANDS)) + " GHz",
          file=sys.stderr)
    print(f"# whole bands {whole}", file=sys.stderr)

    def chain():
        runs.run("chain", chain_deck(setup, vco, "chain", bands[3]))
        time, columns = read_wrdata(setup.work / "chain.txt")
        if isinstance(columns, dict):
            jitter.check_bias(columns, "chain")
        return chain_delay(time, columns, setup.vdd)

    def retime():
        runs.run("retime", retime_deck(setup, "retime"))
        return retime_delay(*read_wrdata(setup.work / "retime.txt"), setup.vdd)

    shape_points, (ring_to_div4, div4_to_fb) = run_rings(setup, vco, shape_jobs(setup, whole, centre),
                                                         "shape", (chain, retime))
    div_delay = ring_to_div4 + div4_to_fb
    print(f"# divider: ring to div4_clk {ring_to_div4 * 1e12:.1f} ps, div4_clk to fb_clk "
          f"{div4_to_fb * 1e12:.1f} ps", file=sys.stderr)
    # a whole band's own vmid point replaces the one from the vmid decks
    points = [point for point in points if point[0] not in whole] + shape_points
    try:
        curve = modelfit.TuningCurve(points)
    except ModelFitError as error:
        raise BenchError(f"tuning fit: {error}") from error

    # the file's codes and those that the trim is expected to choose at the design and measured taps
    expected = sorted({trim_code(curve, band, mode) for mode, band in enumerate(bands)}
                      | {trim_code(curve, band, mode, tap_levels["low"], tap_levels["high"])
                         for mode, band in enumerate(bands)} | set(codes))
    pump_table = measure_codes(setup, runs, sorted({*modelfit.REQUIRED_ICP, *expected}), "pump")
    pump_delay, sides = pump_lead_delay(*read_wrdata(setup.work / "lead.txt"), setup.vdd,
                                        *pump_table[LEAD_CODE])
    print(f"# expected trim codes {expected}", file=sys.stderr)
    print("# pump: " + " ".join(f"{code}:{up * 1e6:.2f}/{dn * 1e6:.2f}"
                                 for code, (up, dn) in sorted(pump_table.items())) + " uA", file=sys.stderr)
    print(f"# filter: R {filter_fit[0] / 1e3:.2f} kohm, C1 {filter_fit[1] * 1e12:.2f} pF, "
          f"C2 {filter_fit[2] * 1e12:.3f} pF; reset {reset * 1e12:.0f} ps, receiver "
          f"{rx_delay * 1e12:.0f} ps, divider {div_delay * 1e12:.0f} ps", file=sys.stderr)
    print(f"# detector to pump: up {sides[0] * 1e12:.0f} ps, dn {sides[1] * 1e12:.0f} ps at code "
          f"{LEAD_CODE}; preset taps " + ", ".join(f"{tap} {value:.4f} V" for tap, value in tap_levels.items()),
          file=sys.stderr)
    return Blocks(curve, points, whole, pump_table, reset, rx_delay, div_delay, filter_fit, pump_delay,
                  tap_levels)


def model_params(setup, blocks):
    r, c1, c2 = blocks.filter
    scalars = {"corner": setup.corner, "vdda": setup.vdda, "pfd_reset_s": blocks.reset,
               "pfd_window_s": PFD_WINDOW_S, "refrx_delay_s": blocks.receiver,
               "div_delay_s": blocks.divider, "lpf_r": r, "lpf_c1": c1, "lpf_c2": c2,
               "preset_tau_s": PRESET_TAU_S, "ready_delay_s": READY_DELAY_S,
               "ring_settle_s": RING_SETTLE_S}
    ring = [(band, float(vctrl), float(frequency))
            for band in range(BANDS) for vctrl, frequency in zip(*blocks.curve.table(band))]
    comments = [
        f"Model parameters at corner {setup.corner}, fitted by the model bench",
        "from transistor runs of the schematic blocks through the corner's models.",
        f"Ring table: every band at vmid, whole bands {blocks.whole_bands} at {len(SHAPE_POINTS) + 2}",
        "points, the vctrl term of the period interpolated between them.",
        "Pump: the listed codes at vctrl = vmid. Filter: R, C1 and C2 fitted to the impedance",
        "at vctrl with the varactors. pfd_window_s is the design value and preset_tau_s,",
        "ready_delay_s and ring_settle_s are planning estimates, not measured here.",
    ]
    return modelfit.ModelParams(scalars, ring, dict(blocks.pump)), comments


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

def compile_model(work, sources=SOURCES, top=None, name="model"):
    """Compiled model with its testbench; top picks one testbench where several are given."""
    files = []
    for pattern in sources:
        found = sorted(ROOT.glob(pattern))
        if not found:
            raise BenchError(f"no model source matches {pattern}")
        files += [str(path) for path in found]
    target = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), *(["-s", top] if top else []),
               "-o", str(target), *files]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on the {name}, see {work / f'{name}_compile.log'}")
    return target


def run_model(work, program, params, run, plusargs=()):
    log_name = f"model_{run}.log"
    text = ngspice.run_logged(["vvp", "-n", str(program), f"+params={params}", f"+run={run}", *plusargs],
                              work, log_name)
    try:
        return modelfit.parse_model_output(text, run)
    except ModelFitError as error:
        raise BenchError(f"{error}, see {work / log_name}") from error


def fit_model(setup, codes=()):
    """Measure the blocks, write the parameter file and compile the model; return both paths."""
    blocks = measure_blocks(setup, codes)
    params, comments = model_params(setup, blocks)
    path = write_checked_params(setup.work / f"{setup.corner}.params", params, comments)
    return blocks, path, compile_model(setup.work)


def write_checked_params(path, params, comments):
    """Write a parameter file and read it back; return its path."""
    try:
        modelfit.write_params(path, params, comments)
        modelfit.read_params(path)
    except ModelFitError as error:
        raise BenchError(f"parameter file: {error}") from error
    return path


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tap_codes(blocks, cold):
    """{mode: (code, dcount)} that the trim chooses with the taps measured at the corner."""
    return {mode: tap_code(blocks.curve, cold.band_code[mode], mode, cold.dcount[mode], blocks.taps)
            for mode in range(MODES)}


def mode_figures(blocks, cold):
    """Loop figures of each mode at its lock point, with the trim's code at the measured taps.

    The loop's delay is the divider's and the detector-to-pump delay.
    """
    r, c1, c2 = blocks.filter
    delay = blocks.divider + blocks.pump_delay
    trims = tap_codes(blocks, cold)
    rows = []
    for mode in range(MODES):
        band, vctrl, code = cold.band_code[mode], cold.lock_vctrl[mode], cold.icp_code[mode]
        trim, dcount = trims[mode]
        if trim not in blocks.pump:
            raise BenchError(f"mode {mode}: the trim at the measured taps chose pump code {trim}, "
                             "which has no current")
        try:
            kvco = float(blocks.curve.gain(band, vctrl))
            icp = sum(blocks.pump[trim]) / 2
            loop = modelfit.loop_figures(icp, kvco, r, c1, c2, modelfit.divide(mode), delay)
        except ModelFitError as error:
            raise BenchError(f"mode {mode}: {error}") from error
        rows.append({"mode": mode, "band": band, "vctrl": vctrl, "code": code, "trim": trim,
                     "dcount": dcount, "kvco": kvco, "icp": icp, "loop": loop,
                     "whole": band in blocks.whole_bands})
    return rows


def jitter_estimate(setup, icp, kvco):
    """Integrated jitter of mode 3 from the jitter estimate, at the trimmed pump current and fitted Kvco."""
    folder = setup.work / "jitter"
    folder.mkdir(exist_ok=True)
    estimate_setup = setup.moved(folder)
    measured = jitter.measure(estimate_setup, workers=WORKERS)
    result = jitter.estimate(measured, icp=icp, kvco=kvco)
    for name, value in result["sources_ps"].items():
        print(f"# jitter {name}: {value:.3f} ps", file=sys.stderr)
    return result["jitter_ps"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.model")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter estimate")
    args = parser.parse_args(argv)

    minutes = {}
    try:
        setup = ngspice.environment_setup(jitter.CELLS)
        blocks, params, program = fit_model(setup)
        minutes["fit"] = cpu_seconds() / 60

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            cold, relock = pool.map(lambda run: run_model(setup.work, program, params, run),
                                    ("cold", "relock"))
        # a code that the trim chose beyond the expected ones is measured now
        chosen = {*cold.icp_code.values(), *(code for code, _ in tap_codes(blocks, cold).values())}
        chosen = sorted(code for code in chosen if code not in blocks.pump)
        if chosen:
            print(f"# trim chose codes {chosen} beyond the expected ones", file=sys.stderr)
            blocks.pump.update(measure_codes(setup, jitter.Runs(setup, 1), chosen, "chosen"))
        rows = mode_figures(blocks, cold)
        minutes["model"] = cpu_seconds() / 60 - minutes["fit"]

        hold = None
        if setup.corner in temphold.CORNERS:
            mark = cpu_seconds()
            hold = temphold.temperature_hold(setup, blocks)
            minutes["temp_hold"] = (cpu_seconds() - mark) / 60
    except (BenchError, WaveError, ModelFitError, LoopError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    r, c1, c2 = blocks.filter
    print(f"pfd_reset_ps = {blocks.reset * 1e12:.1f}")
    print(f"refrx_delay_ps = {blocks.receiver * 1e12:.1f}")
    print(f"div_delay_ps = {blocks.divider * 1e12:.1f}")
    print(f"pump_delay_ps = {blocks.pump_delay * 1e12:.1f}")
    for tap, value in blocks.taps.items():
        print(f"preset_{tap}_v = {value:.4f}")
    print(f"lpf_r_kohm = {r / 1e3:.3f}")
    print(f"lpf_c1_pf = {c1 * 1e12:.3f}")
    print(f"lpf_c2_pf = {c2 * 1e12:.4f}")
    for row in rows:
        mode, loop = row["mode"], row["loop"]
        print(f"# mode {mode}: band {row['band']}{'' if row['whole'] else ' (shape interpolated)'}, "
              f"vctrl {row['vctrl']:.4f} V, Kvco {row['kvco'] / 1e6:.1f} MHz/V, code {row['code']}, "
              f"trim code at the measured taps {row['trim']} (dcount {row['dcount']}), "
              f"Icp {row['icp'] * 1e6:.2f} uA, dcount {cold.dcount[mode]}, crossover "
              f"{loop.crossover_hz / 1e6:.3f} MHz", file=sys.stderr)
    for row in rows:
        print(f"cold_start_us = {cold.cold_start_us[row['mode']]:.3f}")
    for values in relock.relock_us.values():
        for value in values:
            print(f"relock_us = {value:.3f}")
    for name, key, scale, digits in (("icp_code", "code", 1, 0), ("icp_code_taps", "trim", 1, 0),
                                     ("band_code", "band", 1, 0),
                                     ("lock_vctrl_v", "vctrl", 1, 4), ("kvco_mhz_v", "kvco", 1e-6, 1),
                                     ("icp_ua", "icp", 1e6, 2)):
        for row in rows:
            print(f"{name} = {row[key] * scale:.{digits}f}")
    for row in rows:
        print(f"bw_mhz = {row['loop'].bandwidth_hz / 1e6:.4f}")
    for row in rows:
        print(f"pm_deg = {row['loop'].phase_margin_deg:.2f}")
    print(f"assert_failures = {cold.assert_failures + relock.assert_failures}")
    if hold is not None:
        for mode in range(MODES):
            print(f"ring_temp_drift_pct = {hold['drift'][mode] * 100:.3f}")
        print(f"temp_hold_phase_ps = {max(sweep.phase_ps for sweep in hold['sweeps']):.1f}")
        print(f"temp_hold_margin_mv = {hold['margin_mv']:.1f}")
        print(f"temp_hold_ok = {hold['ok']}")

    status = 0
    if setup.corner == "typical" and not args.no_jitter:
        mark = cpu_seconds()
        try:
            print(f"jitter_ps = {jitter_estimate(setup, rows[3]['icp'], rows[3]['kvco']):.4f}")
        except (BenchError, WaveError, LoopError, OSError, ValueError) as error:
            print(f"model bench failed in the jitter estimate: {error}", file=sys.stderr)
            status = 1
        minutes["jitter"] = (cpu_seconds() - mark) / 60
    for part, value in minutes.items():
        print(f"{part}_cpu_minutes = {value:.3f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
