# ============================================================================
# loop.py   Closed-loop phase step bench
# ============================================================================

import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hoarlo import loopmeas
from hoarlo.bench import ngspice
from hoarlo.bench.ngspice import BenchError
from hoarlo.waves import WaveError, crossings, mean_period, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

BLOCKS = ("bias", "refrx", "pfd", "cp", "lpf", "vco", "vcobuf",
          "cmldiv2", "lvlshift", "div58", "cmldrv")

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
REF_PERIOD     = 10e-9
REF_RISE       = 100e-12
REF_HIGH       = 1.6       # open-circuit host swing, 0.8 V at the terminated pad
PHASE_STEP     = 0.5e-9
STOP           = 1.2e-6
TARGET_HZ      = 3.2e9
DIVIDE         = 32
MODULUS_CODE   = 3
VMID           = 1.25
CUNIT          = 0.053
MAX_STEP       = 6.25e-12  # 50 points a 3.2 GHz cycle
AID_MAX_STEP   = 20e-12    # 62 points a div4_clk cycle
PROBE_STOP     = 35e-9
PROBE_SETTLE   = 15e-9
FIT_SPAN       = 0.1       # vctrl step of the gain probe
PROBES         = 4
FREQ_TOLERANCE = 3e-4
STEP_CYCLES    = 4         # reference cycles in lock before the step
SHORT_CYCLES   = 10

# loop gain of the design: 100 uA at 250 MHz/V and N = 28
ICP_DESIGN  = 100e-6 * 250e6 / 28
ICP_STEP    = 4e-6

FIT_AIDS    = {"refrx", "pfd", "cp", "lpf", "div58"}
SNAPSHOT    = ("hoarlo_pll.spice", "hoarlo_vco.spice", "hoarlo_ring_stage.spice")
BAND_TRIES  = 3
CHAIN       = ("hoarlo_vco", "hoarlo_vcobuf", "hoarlo_cmldiv2", "hoarlo_lvlshift",
               "hoarlo_div58", "hoarlo_cmldrv")
CHAIN_NETS  = {"vcop", "vcon", "divp", "divn", "drvp", "drvn", "div2p", "div2n", "div4p", "div4n"}


@dataclass
class Preset:
    band: int
    vctrl: float
    kvco: float
    icp: int = 0


# First guesses only: the probes search the band and fit the lock point.
PRESETS = {
    "typical": Preset(band=6,  vctrl=1.36, kvco=530e6),
    "slow":    Preset(band=2,  vctrl=1.25, kvco=450e6),
    "fast":    Preset(band=10, vctrl=1.25, kvco=600e6),
}


@dataclass
class Setup:
    corner: str
    vdd: float
    vdda: float
    header: Path
    netlist: Path
    work: Path
    aids: set = field(default_factory=set)
    chain_aid: dict | None = None
    max_step: float = MAX_STEP


@dataclass
class RunCost:
    cpu: float
    steps: int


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


def reference_pwl(edges, stop):
    """Host clock with linear edges centred on the given rising edge times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, value in ((edge - REF_RISE / 2, 0.0), (edge + REF_RISE / 2, REF_HIGH),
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
    if setup.chain_aid is not None:
        return []
    return ["ikring xpll.vcop  0 pulse(0 200u 10p 20p 20p 100p 1)",
            "ikdiv1 xpll.div2p 0 pulse(0 100u 10p 20p 20p 100p 1)",
            "ikdiv2 xpll.div4p 0 pulse(0 100u 10p 20p 20p 100p 1)"]


def write_deck(setup, name, preset, vctrl, ref_edges, pfd_on, stop, save):
    bound = setup.aids or setup.chain_aid is not None
    top = bound_top(setup, name) if bound else setup.work / "hoarlo_pll.spice"
    includes = [setup.header, setup.netlist]
    if "vco" not in setup.aids and setup.chain_aid is None:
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
        f"vhost host 0 pwl({reference_pwl(ref_edges, stop)})",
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
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.c1top)={vctrl:.6f}",
        ".option method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(save)}",
        f"tran {setup.max_step:g} {stop:.6e} 0 {setup.max_step:g}",
        f"wrdata {name}.txt {' '.join(save)}",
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

def run_ngspice(setup, deck, stop, costs):
    """Run one deck; raise unless it reached stop with a readable output."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = ngspice.run(deck, setup.work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not accepted:
        raise BenchError(f"no accepted time point count in {deck.with_suffix('.log')}")
    time, columns = read_wrdata(setup.work / f"{deck.stem}.txt")
    if time[-1] < stop * 0.999:
        raise BenchError(f"{deck.name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    cost = RunCost(cpu, int(accepted.group(1)))
    costs.append(cost)
    return time, columns, cost


def column(columns, name, deck):
    if name not in columns:
        raise WaveError(f"{deck} wrote no vector {name}")
    return columns[name]


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

@dataclass
class Probe:
    vctrl: float
    frequency: float
    fb_edges: np.ndarray
    receiver_delay: float


def probe(setup, preset, vctrl, name, costs):
    """Open loop at one vctrl: oscillator frequency, fb_clk phase, receiver delay."""
    level = setup.vdd / 2
    pad_edges = np.arange(1e-9, PROBE_STOP, REF_PERIOD)
    deck = write_deck(setup, name, preset, vctrl, pad_edges, None, PROBE_STOP,
                      ["v(ref_clk)", "v(fb_clk)", "v(div4_clk)"])
    time, columns, _ = run_ngspice(setup, deck, PROBE_STOP, costs)

    div4 = crossings(time, column(columns, "v(div4_clk)", name), level, "rise")
    div4 = div4[div4 > PROBE_SETTLE]
    if div4.size < 8:
        raise BenchError(f"{name} at vctrl {vctrl:.3f} V: {div4.size} div4_clk edges after settling")
    frequency = 4 / mean_period(div4)

    fb_edges = crossings(time, column(columns, "v(fb_clk)", name), level, "rise")
    fb_edges = fb_edges[fb_edges > PROBE_SETTLE]
    ref_edges = crossings(time, column(columns, "v(ref_clk)", name), level, "rise")
    ref_edges = ref_edges[ref_edges > PROBE_SETTLE]
    if fb_edges.size < 1 or ref_edges.size < 1:
        raise BenchError(f"{name}: {fb_edges.size} fb_clk and {ref_edges.size} ref_clk edges after settling")
    pads = pad_edges[np.searchsorted(pad_edges, ref_edges) - 1]
    delay = float(np.median(ref_edges - pads))
    print(f"# {name}: vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz", file=sys.stderr)
    return Probe(vctrl, frequency, fb_edges, delay)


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

    kvco = preset.kvco
    vctrl = found.vctrl
    for index in range(PROBES):
        vctrl = found.vctrl + (TARGET_HZ - found.frequency) / kvco
        if not 0.5 <= vctrl <= setup.vdda - 0.5:
            raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V, outside the window at band {band}")
        if abs(vctrl - found.vctrl) <= FIT_SPAN / 2:
            break
        previous, found = found, probe(fit, preset, vctrl, f"fit{index}", costs)
        kvco = (found.frequency - previous.frequency) / (found.vctrl - previous.vctrl)
        if kvco <= 0:
            raise BenchError(f"oscillator gain {kvco:.3g} Hz/V is not positive near {vctrl:.3f} V")

    # gain across the lock point, as the loop sees it
    low = probe(fit, preset, vctrl - FIT_SPAN / 2, "fitlow", costs)
    high = probe(fit, preset, vctrl + FIT_SPAN / 2, "fithigh", costs)
    kvco = (high.frequency - low.frequency) / (high.vctrl - low.vctrl)
    if kvco <= 0:
        raise BenchError(f"oscillator gain {kvco:.3g} Hz/V is not positive near {vctrl:.3f} V")
    vctrl = low.vctrl + (TARGET_HZ - low.frequency) / kvco
    icp = int(np.clip(round(ICP_DESIGN * DIVIDE / kvco / ICP_STEP), 1, 63))
    print(f"# oscillator: band {band}, {kvco / 1e6:.1f} MHz/V, lock at {vctrl:.4f} V, "
          f"icp code {icp}", file=sys.stderr)
    return replace(preset, vctrl=vctrl, kvco=kvco, icp=icp)


def align(setup, preset, costs, prefix):
    """fb_clk phase at the lock point, refining vctrl if the frequency is off.

    The probe deck must be the main run's own circuit, because the operating
    point sets the divide-by-M state and with it the phase of fb_clk.
    """
    found = probe(setup, preset, preset.vctrl, f"{prefix}probe0", costs)
    for index in range(1, PROBES):
        error = TARGET_HZ - found.frequency
        if abs(error) < FREQ_TOLERANCE * TARGET_HZ:
            return found
        vctrl = found.vctrl + error / preset.kvco
        found = probe(setup, preset, vctrl, f"{prefix}probe{index}", costs)
    raise BenchError(f"{prefix}: {found.frequency / 1e9:.5f} GHz after {PROBES} probes")


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def step_run(setup, preset, lock, stop, name, save, costs, before=STEP_CYCLES):
    """Reference aligned to fb_clk, stepped by 0.5 ns after some cycles."""
    aligned = lock.fb_edges[0] - lock.receiver_delay
    step_time = aligned + before * REF_PERIOD
    first = aligned - np.floor((aligned - 1e-9) / REF_PERIOD) * REF_PERIOD
    pad_edges = np.arange(first, stop, REF_PERIOD)
    pad_edges = pad_edges + np.where(pad_edges >= step_time - REF_PERIOD / 4, PHASE_STEP, 0.0)
    deck = write_deck(setup, name, preset, lock.vctrl, pad_edges, aligned - REF_PERIOD / 2, stop, save)
    time, columns, cost = run_ngspice(setup, deck, stop, costs)
    start = aligned + lock.receiver_delay - REF_PERIOD / 4
    return time, columns, cost, step_time + lock.receiver_delay, start


def write_phase(path, record):
    with open(path, "w") as handle:
        handle.write("ref_time_ns phase_error_ps slipped\n")
        for time, error, slipped in zip(record.ref_times, record.errors, record.slipped):
            handle.write(f"{time * 1e9:.4f} {error * 1e12:.3f} {int(slipped)}\n")


def settling(setup, preset, lock, costs, stop, prefix):
    preset = replace(preset, vctrl=lock.vctrl)
    _, _, cost, step_time, start = step_run(setup, preset, lock, stop, f"{prefix}loop",
                                            ["v(ref_clk)", "v(fb_clk)", "v(xpll.vctrl)"], costs)
    record, result = loopmeas.loop_lock(setup.work / f"{prefix}loop.txt", setup.vdd / 2,
                                        step_time, start)
    write_phase(setup.work / f"{prefix}phase_error.txt", record)
    print(f"# {prefix}: {result.slips} slips, spread {result.spread * 1e12:.1f} ps", file=sys.stderr)
    figures = {"locked": int(result.locked), "static_phase_ps": result.mean * 1e12,
               "step_cost_ms": cost.cpu / cost.steps * 1e3}
    if result.settle is not None:
        figures["settle_ns"] = result.settle * 1e9
    return figures


def short_run(setup, preset, lock, costs, prefix):
    """Ten reference cycles after the step: cycle count and correction sign."""
    preset = replace(preset, vctrl=lock.vctrl)
    aligned = lock.fb_edges[0]
    stop = aligned + (1 + SHORT_CYCLES) * REF_PERIOD + REF_PERIOD / 2
    name = f"{prefix}loop"
    time, columns, cost, step_time, start = step_run(
        setup, preset, lock, stop, name,
        ["v(ref_clk)", "v(fb_clk)", "v(xpll.c1top)", "v(xpll.vcop)", "v(xpll.vcon)"], costs, before=1)
    level = setup.vdd / 2
    ref = crossings(time, column(columns, "v(ref_clk)", name), level, "rise")
    fb = crossings(time, column(columns, "v(fb_clk)", name), level, "rise")
    record = loopmeas.phase_errors(ref, fb, start)
    if record.slipped.any():
        raise BenchError(f"{prefix}: a cycle slipped within ten reference cycles")
    after = record.ref_times >= step_time - REF_PERIOD / 4
    errors = record.errors[after]
    if errors.size < SHORT_CYCLES:
        raise BenchError(f"{prefix}: {errors.size} cycles after the step")

    ring = column(columns, "v(xpll.vcop)", name) - column(columns, "v(xpll.vcon)", name)
    counts = loopmeas.cycle_counts(crossings(time, ring, 0.0, "rise"),
                                   fb[fb >= step_time - REF_PERIOD / 4])
    if counts.size < SHORT_CYCLES - 1:
        raise BenchError(f"{prefix}: {counts.size} feedback cycles to count")
    # C1 holds the integral of the pump charge, free of the ripple on vctrl
    c1top = column(columns, "v(xpll.c1top)", name)
    swing = c1top[-1] - np.interp(step_time, time, c1top)
    corrected = loopmeas.corrects(errors, swing)
    write_phase(setup.work / f"{prefix}phase_error.txt", record)
    return {"count_min": int(counts.min()), "count_max": int(counts.max()),
            "first_error_ps": errors[0] * 1e12, "last_error_ps": errors[-1] * 1e12,
            "c1top_mv": swing * 1e3, "correct_sign": int(corrected),
            "step_cost_ms": cost.cpu / cost.steps * 1e3}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_setup(aids):
    try:
        setup = Setup(
            corner=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vdda=float(os.environ["SIGNOFF_VDDA"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            work=Path(os.environ["SIGNOFF_DIR"]),
            aids=set(aids),
        )
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set") from error
    if setup.corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {setup.corner}")
    unknown = setup.aids - set(BLOCKS)
    if unknown:
        raise BenchError(f"no bench aid for {', '.join(sorted(unknown))}")
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # the netlists are read once, so every deck of the run sees the same circuit
    for name in SNAPSHOT:
        (setup.work / name).write_text((ROOT / "spice" / name).read_text())
    return setup


def chain_law(preset):
    """Parameters of the phase-domain aid from the fitted oscillator line."""
    at_vmid = TARGET_HZ + preset.kvco * (VMID - preset.vctrl)
    return {"fzero": at_vmid * (1 + CUNIT * preset.band), "cunit": CUNIT,
            "kvco": preset.kvco, "vmid": VMID}


def show(prefix, figures):
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{prefix}{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.loop")
    parser.add_argument("--run", choices=("whole", "split"), default="whole")
    parser.add_argument("--aids", default="", help="comma-separated blocks replaced by bench aids")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the run in seconds")
    parser.add_argument("--label", default="", help="prefix for the printed figure names")
    args = parser.parse_args(argv)

    costs = []
    try:
        setup = environment_setup([name for name in args.aids.split(",") if name])
        preset = PRESETS[setup.corner]
        if "vco" in setup.aids:
            preset = replace(preset, icp=int(round(ICP_DESIGN * DIVIDE / preset.kvco / ICP_STEP)))
        else:
            preset = fit_oscillator(setup, preset, costs)

        figures = {}
        if args.run == "split":
            chained = replace(setup, chain_aid=chain_law(preset), max_step=AID_MAX_STEP)
            lock = align(chained, preset, costs, "settling_")
            figures["settling"] = settling(chained, preset, lock, costs, args.stop, "settling_")
        lock = align(setup, preset, costs, "align_")
        if args.run == "whole":
            figures["whole"] = settling(setup, preset, lock, costs, args.stop, "")
        else:
            figures["short"] = short_run(setup, preset, lock, costs, "short_")
    except (BenchError, WaveError, loopmeas.LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    label = f"{args.label}_" if args.label else ""
    for run, values in figures.items():
        show(label if run == "whole" else f"{label}{run}_", values)
    if args.run == "split":
        # the two runs that stand in for the whole loop: settling locked, and on
        # transistors the right count in every cycle and a correction of the right sign
        short = figures["short"]
        counted = short["count_min"] == short["count_max"] == DIVIDE
        locked = figures["settling"]["locked"] and counted and short["correct_sign"]
        print(f"{label}locked = {int(bool(locked))}")
    print(f"{label}cpu_minutes = {sum(item.cpu for item in costs) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
