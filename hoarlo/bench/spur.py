# ============================================================================
# spur.py   Reference spur bench at 3.2 GHz
# ============================================================================
"""Reference spur of mode 3 (3.2 GHz, N = 32) at one corner.

The oscillator gain comes from the bench's own open-loop oscillator runs, and
the ripple from the detector, pump and filter held at the lock point.
"""

import math
import sys
from pathlib import Path

import numpy as np

from hoarlo import spur
from hoarlo.bench import ngspice
from hoarlo.bench.ngspice import BenchError
from hoarlo.waves import WaveError, crossings, mean_period, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
F_REF         = 100e6
DIVIDE        = 32
TARGET_HZ     = 3.2e9
VMID          = 1.25
BANDS         = 32

VCO_SETTLE    = 3e-9
VCO_STOP      = 7e-9
VCO_STEP      = 5e-12      # 62 points a 3.2 GHz cycle
GAIN_SPAN     = 0.1        # vctrl step of the gain runs
BAND_RUNS     = 5

LOCK_CYCLES   = 16
RIPPLE_CYCLES = 8
LOCK_STEP     = 50e-12     # 200 points a reference cycle
EDGE          = 100e-12
DRIVE_R       = 200
PHASE_RUNS    = 4
HOLD_GMIN     = (None, 1e-11)      # gmin of a lock deck's tries, ngspice's own first (S)

# loop gain of the design, 100 uA at 250 MHz/V and N = 28, held by the trim
ICP_DESIGN    = 100e-6 * 250e6 / 28
ICP_STEP      = 4e-6

# Filter capacitors at typical, C2 with the varactor load. They weight the
# drift estimate and aim the phase trim, and do not enter the spur.
C1            = 30.7e-12
C2            = 1.47e-12

# First band to try at vmid. The band search moves from here.
BAND_GUESS = {"typical": 5, "slow": 2, "fast": 8}

CELLS = ("hoarlo_bias", "hoarlo_pfd", "hoarlo_cp", "hoarlo_lpf",
         "hoarlo_vcobuf", "hoarlo_cmldiv2", "hoarlo_cmldrv", "sg13g2_inv_1")


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def bias_lines():
    return [
        "* bias block, unused outputs into diode loads",
        "vpll pll_en 0 {vdd}",
        "xbias pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp vdda vddd 0 hoarlo_bias",
        "xdl1 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
        "xdl2 ib_lvl  ib_lvl  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
    ]


def level_lines(prefix, code, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(width)]


def run_ngspice(setup, name, lines):
    """Write and run one deck, and raise unless it ran cleanly and wrote its data."""
    deck = setup.work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice.run(deck, setup.work)
    return read_wrdata(setup.work / f"{name}.txt")


def column(columns, name, deck):
    if not isinstance(columns, dict) or name not in columns:
        raise WaveError(f"{deck} wrote no vector {name}")
    return columns[name]


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator_deck(setup, name, band, vctrl):
    return [
        f"hoarlo spur {name}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice' / 'hoarlo_vco.spice'}",
        "",
        "vvdda vdda 0 {vdda}",
        "vvddd vddd 0 {vdd}",
        *bias_lines(),
        "",
        f"vctl vctrl 0 {vctrl:.6f}",
        *level_lines("band", band, 5, setup.vdd),
        "vven vco_en 0 {vdd}",
        "vden drv_en 0 {vdd}",
        "",
        "* oscillator, buffer and the stages behind it",
        "xvco vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd 0 hoarlo_vco",
        "xbuf outp outn ib_buf divp divn drvp drvn vdda 0 hoarlo_vcobuf",
        "xdiv divp divn div2p div2n ib_div1 vdda 0 hoarlo_cmldiv2",
        "xdrv drvp drvn drv_en ib_drv clk_p clk_n vdda vddd 0 hoarlo_cmldrv",
        "cdivp div2p 0 20f",
        "cdivn div2n 0 20f",
        "cclkp clk_p 0 40f",
        "cclkn clk_n 0 40f",
        "",
        "* kick that moves the ring off its balanced DC point",
        "ikick outp 0 pulse(0 200u 10p 20p 20p 100p 1)",
        # 1 Tohm from every node to ground, the size of gmin: at fast, the operating
        # point with vctrl held fails in the bias core without it
        ".option method=trap rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(outp) v(outn) v(vbg)",
        f"tran {VCO_STEP:g} {VCO_STOP:g} 0 {VCO_STEP:g}",
        f"wrdata {name}.txt v(outp) v(outn) v(vbg)",
        ".endc",
        ".end",
    ]


def oscillator_frequency(setup, name, band, vctrl):
    time, columns = run_ngspice(setup, name, oscillator_deck(setup, name, band, vctrl))
    check_reference(column(columns, "v(vbg)", name), name)
    ring = column(columns, "v(outp)", name) - column(columns, "v(outn)", name)
    edges = crossings(time, ring, 0.0, "rise")
    edges = edges[edges > VCO_SETTLE]
    if edges.size < 6:
        raise BenchError(f"{name}: {edges.size} oscillator edges after {VCO_SETTLE * 1e9:g} ns")
    frequency = 1.0 / mean_period(edges)
    print(f"# {name}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz", file=sys.stderr)
    return frequency


def check_reference(vbg, name):
    level = float(np.median(vbg))
    if not 1.0 < level < 1.4:
        raise BenchError(f"{name}: vbg is {level:.3f} V, so the bias block did not start")


def find_band(setup):
    """Band whose frequency at vmid is nearest 3.2 GHz, by steps from the guess."""
    band = BAND_GUESS.get(setup.corner, 5)
    seen = {}
    for run in range(BAND_RUNS):
        seen[band] = oscillator_frequency(setup, f"band{run}", band, VMID)
        # band 0 is the fastest, so a higher code lowers the frequency
        step = 1 if seen[band] > TARGET_HZ else -1
        neighbour = band + step
        if neighbour in seen or not 0 <= neighbour < BANDS:
            break
        if (seen[band] - TARGET_HZ) * step < 0:
            break
        band = neighbour
    nearest = min(seen, key=lambda code: abs(seen[code] - TARGET_HZ))
    return nearest, seen[nearest]


def lock_point(setup, band, at_vmid):
    """vctrl for 3.2 GHz in the band, and the gain (Hz/V) around it."""
    low = VMID - GAIN_SPAN / 2
    high = VMID + GAIN_SPAN / 2
    f_low = oscillator_frequency(setup, "gain0", band, low)
    f_high = oscillator_frequency(setup, "gain1", band, high)
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not positive at vmid")
    vctrl = VMID + (TARGET_HZ - at_vmid) / kvco
    if abs(vctrl - VMID) > GAIN_SPAN / 2:
        # outside the first pair, so measure the gain around the lock point itself
        low, high = vctrl - GAIN_SPAN / 2, vctrl + GAIN_SPAN / 2
        if low < 0.5 or high > setup.vdda - 0.5:
            raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, outside the window")
        f_low = oscillator_frequency(setup, "gain2", band, low)
        f_high = oscillator_frequency(setup, "gain3", band, high)
        kvco = (f_high - f_low) / (high - low)
        if kvco <= 0:
            raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V is not positive at {vctrl:.3f} V")
        vctrl = low + (TARGET_HZ - f_low) / kvco
    return vctrl, kvco


# ----------------------------------------------------------------------------
# Detector, pump and filter in lock
# ----------------------------------------------------------------------------

# Varactor segments of hoarlo_ring_stage: tap (V), coupling cmim side, PMOS
# width, junction area and perimeter, well estimate of one segment.
VARACTOR_SEGMENTS = (
    (1.55, "8.0u",  "5.2u", "1.77p", "11.08u", 6e-15),
    (1.75, "8.0u",  "5.2u", "1.77p", "11.08u", 6e-15),
    (1.95, "8.0u",  "5.2u", "1.77p", "11.08u", 6e-15),
    (2.2,  "10.4u", "8.8u", "2.99p", "18.28u", 9e-15),
)


def varactor_lines():
    """Replica of the 24 varactor branches that hang on vctrl inside hoarlo_vco."""
    lines = ["* oscillator varactors seen from vctrl, ring nodes at their common mode",
             "vring ring 0 {vdda - 0.2}"]
    for segment, (tap, cap, width, area, perimeter, well) in enumerate(VARACTOR_SEGMENTS):
        lines += [
            f"vvg{segment} vg{segment} 0 {tap:g}",
            f"xvcc{segment} ring gv{segment} cap_cmim w={cap} l={cap} m=6",
            f"xvrg{segment} gv{segment} vg{segment} 0 rhigh w=0.5u l=15u m=6",
            f"xvvr{segment} gv{segment} vctrl gv{segment} gv{segment} sg13_hv_pmos w={width} l=1u ng=1 "
            f"as={area} ad={area} ps={perimeter} pd={perimeter} m=6",
            f"cvw{segment} gv{segment} 0 {6 * well:g}",
        ]
    return lines


def lock_deck(setup, name, code, vctrl, offset, gmin=None):
    stop = (LOCK_CYCLES + 0.5) / F_REF
    first = 5e-9
    return [
        f"hoarlo spur {name}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "",
        "vvdda vdda 0 {vdda}",
        "vvddd vddd 0 {vdd}",
        "vdrv  vdrv 0 {vdd}",
        *bias_lines(),
        "xdl3 ib_vco ib_vco 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
        "xdl4 ib_buf ib_buf 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
        "xdl5 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
        "xdl6 ib_drv ib_drv 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u",
        "",
        "* controls in lock",
        *level_lines("icp", code, 6, setup.vdd),
        "vcpen cp_en 0 {vdd}",
        "vpre preset_en 0 0",
        "vps0 psel0 0 0",
        "vps1 psel1 0 0",
        "vguard guard_en 0 {vdd}",
        "vpfden pfd_en 0 pwl(0 0 2n 0 2.05n {vdd})",
        "",
        "* clocks through a source resistance and two kit inverters",
        f"vref ref_src 0 pulse(0 {{vdd}} {first:.6e} {EDGE:g} {EDGE:g} {0.5 / F_REF - EDGE:.6e} {1 / F_REF:.6e})",
        f"vfb fb_src 0 pulse(0 {{vdd}} {first + offset:.6e} {EDGE:g} {EDGE:g} {0.5 / F_REF - EDGE:.6e} {1 / F_REF:.6e})",
        f"rref ref_src ref_r {DRIVE_R}",
        f"rfb fb_src fb_r {DRIVE_R}",
        "xref1 ref_b ref_r vdrv 0 sg13g2_inv_1",
        "xref2 ref_clk ref_b vdrv 0 sg13g2_inv_1",
        "xfb1 fb_b fb_r vdrv 0 sg13g2_inv_1",
        "xfb2 fb_clk fb_b vdrv 0 sg13g2_inv_1",
        "",
        "xpfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd",
        "xcp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp",
        "+ vctrl c1top vdda vddd 0 hoarlo_cp",
        "xlpf vctrl c1top 0 hoarlo_lpf",
        *varactor_lines(),
        "",
        f".ic v(vctrl)={vctrl:.6f} v(c1top)={vctrl:.6f}",
        # 1 Tohm from every node to ground, the size of gmin: at fast, the operating
        # point with vctrl held fails in the bias core without it
        ".option method=trap rshunt=1e12" + (f" gmin={gmin:g}" if gmin else ""),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(vctrl) v(c1top) v(vbg)",
        f"tran {LOCK_STEP:g} {stop:.6e} 0 {LOCK_STEP:g}",
        f"wrdata {name}.txt v(vctrl) v(c1top) v(vbg)",
        ".endc",
        ".end",
    ]


def lock_run(setup, name, code, vctrl, offset, gmin=None):
    time, columns = run_ngspice(setup, name, lock_deck(setup, name, code, vctrl, offset, gmin))
    ngspice.check_held(columns, "v(vctrl)", vctrl, name)
    check_reference(column(columns, "v(vbg)", name), name)
    stop = (LOCK_CYCLES + 0.5) / F_REF
    if time[-1] < 0.999 * stop:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    ripple = column(columns, "v(vctrl)", name)
    phasor = spur.ripple_phasor(time, ripple, F_REF, RIPPLE_CYCLES)
    # The charge-weighted mean of both plates drifts with the mean pump
    # current alone, free of the R C2 relaxation that vctrl still shows.
    charge = (C1 * column(columns, "v(c1top)", name) + C2 * ripple) / (C1 + C2)
    slope = spur.drift_slope(time, charge, F_REF, RIPPLE_CYCLES)
    print(f"# {name}: fb offset {offset * 1e12:.2f} ps, ripple {abs(phasor) * 1e6:.2f} uV, "
          f"drift {slope / F_REF * 1e6:.3f} uV a cycle", file=sys.stderr)
    return phasor, slope


def held_lock_run(setup, name, code, vctrl, offset):
    """lock_run, tried again with a larger gmin where the operating point lost its hold.

    The lock deck's operating point with vctrl held is poorly conditioned: at
    slow every stepping method converged at 1.323758 V and failed at 1.323755
    V and at 1.324755 V on the same circuit, and gmin = 1e-11 S converged
    there. 1e-11 S across a junction draws 10 pA a volt, far below the pump's
    leakage.
    """
    failures = []
    for index, gmin in enumerate(HOLD_GMIN):
        tried = name if index == 0 else f"{name}_gmin{index}"
        try:
            return lock_run(setup, tried, code, vctrl, offset, gmin)
        except ngspice.HoldError as error:
            failures.append(str(error))
            print(f"# {error}", file=sys.stderr)
    raise BenchError("; ".join(failures))


def nearest_pair(history):
    """Two runs nearest zero drift, one on each side of it where there are such."""
    below = [run for run in history if run[1] < 0]
    above = [run for run in history if run[1] > 0]
    if below and above:
        return max(below, key=lambda run: run[1]), min(above, key=lambda run: run[1])
    return history[-2], history[-1]


def locked_ripple(setup, code, vctrl):
    """Ripple at zero drift, with the fb_clk offset that the loop would hold.

    Where the drift does not fall with the offset, the secant returns to the
    same pair of runs and asks for a deck already run. Its result is taken
    again, not simulated again, and still counts as a phase run.
    """
    icp = code * ICP_STEP
    offset = 0.0
    history = []
    solved = {}
    for run in range(PHASE_RUNS):
        if run == 1:
            # a later fb_clk edge lengthens up, so a falling vctrl needs a positive offset
            offset = -history[0][1] * (C1 + C2) / (F_REF * icp)
        elif run > 1:
            (o1, s1, _), (o2, s2, _) = nearest_pair(history)
            if s2 == s1:
                raise BenchError(f"fb_clk offsets {o1 * 1e12:.1f} and {o2 * 1e12:.1f} ps gave the same drift")
            offset = o2 - s2 * (o2 - o1) / (s2 - s1)
        name = f"lock{run}"
        deck = "\n".join(lock_deck(setup, "lock", code, vctrl, offset))
        if deck in solved:
            earlier, phasor, slope = solved[deck]
            print(f"# {name}: fb offset {offset * 1e12:.2f} ps, the deck of {earlier}, not run again",
                  file=sys.stderr)
        else:
            phasor, slope = held_lock_run(setup, name, code, vctrl, offset)
            solved[deck] = (name, phasor, slope)
        history.append((offset, slope, phasor))
        # A net charge q a cycle adds about q / (pi C2) at the reference, and
        # q is s T (C1 + C2). Below 5% of the ripple it moves the spur by less
        # than 0.5 dB.
        if abs(slope) / F_REF * (C1 + C2) / (math.pi * C2) < 0.05 * abs(phasor):
            return abs(phasor), offset, slope, len(history)
    # Not settled, so both the ripple and the offset are taken to zero drift
    # along the line through the nearest runs.
    (o1, s1, p1), (o2, s2, p2) = nearest_pair(history)
    weight = -s1 / (s2 - s1)
    print(f"# ripple and offset interpolated to zero drift between runs at "
          f"{o1 * 1e12:.1f} and {o2 * 1e12:.1f} ps", file=sys.stderr)
    least = min((run[1] for run in history), key=abs)
    return abs(p1 + weight * (p2 - p1)), o1 + weight * (o2 - o1), least, len(history)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    try:
        setup = ngspice.environment_setup(CELLS)
        band, at_vmid = find_band(setup)
        vctrl, kvco = lock_point(setup, band, at_vmid)
        code = int(np.clip(round(ICP_DESIGN * DIVIDE / kvco / ICP_STEP), 1, 63))
        print(f"# band {band}, lock at {vctrl:.4f} V, {kvco / 1e6:.1f} MHz/V, pump code {code}",
              file=sys.stderr)
        amplitude, offset, slope, runs = locked_ripple(setup, code, vctrl)
        result = spur.spur_dbc(amplitude, kvco, F_REF)
    except (BenchError, WaveError, spur.SpurError, OSError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    print(f"spur_dbc = {result:.2f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"vlock_v = {vctrl:.4f}")
    print(f"icp_code = {code}")
    print(f"ripple_uv = {amplitude * 1e6:.2f}")
    print(f"static_phase_ps = {offset * 1e12:.1f}")
    print(f"drift_uv_cycle = {slope / F_REF * 1e6:.3f}")
    print(f"phase_runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
