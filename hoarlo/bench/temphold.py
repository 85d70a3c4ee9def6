# ============================================================================
# temphold.py   Lock held across the die temperature range
# ============================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from hoarlo import modelfit
from hoarlo.bench import jitter, model, ngspice
from hoarlo.bench.ngspice import BenchError
from hoarlo.modelfit import ModelFitError

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNERS      = ("slow", "fast")
TEMP_LOW     = 0.0
TEMP_HIGH    = 105.0
TEMP_MID     = 52.5         # a tracking tap's trial is anchored here
DRIFT_GUESS  = -4.5e-4      # per K, band 6 of the rppd ring (note on the ring's drift)
WINDOW_EDGE  = 0.5          # V, window of vctrl from either rail
FOLDER       = "temphold"
SOURCES      = ("rtl/hoarlo_*.sv", "model/hoarlo_*.sv", "model/tb_model_temp.sv")
SWEEP_FIELDS = ("mode", "from", "band", "icp", "lock_v", "end_v", "min_v", "max_v", "lost", "lol",
                "phase_ps")


# ----------------------------------------------------------------------------
# Ring fit at the other end
# ----------------------------------------------------------------------------

def other_end(temp):
    """The end of the temperature range that lies across the range from temp."""
    if temp == TEMP_HIGH:
        return TEMP_LOW
    if temp == TEMP_LOW:
        return TEMP_HIGH
    raise BenchError(f"the corner's {temp:g} C is not an end of {TEMP_LOW:g} to {TEMP_HIGH:g} C")


def corner_temp(environ=None):
    environ = os.environ if environ is None else environ
    try:
        return float(environ["SIGNOFF_TEMP"])
    except KeyError:
        raise BenchError("environment variable SIGNOFF_TEMP is not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP '{environ['SIGNOFF_TEMP']}' is not a number") from None


def check_temperature(work, prefix, temp):
    """Every deck log of prefix ran each analysis at temp, so the override took."""
    logs = sorted(Path(work).glob(f"{prefix}*.log"))
    if not logs:
        raise BenchError(f"no deck log {prefix}*.log in {work}")
    for log in logs:
        found = set(re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text(errors="replace")))
        if not found or {float(value) for value in found} != {temp}:
            raise BenchError(f"{log.name} ran at {', '.join(sorted(found)) or 'no stated'} C, not {temp:g} C")


def other_fit(setup, curve, whole, temp, own_temp):
    """Tuning curve at temp: every band at vmid and the own end's whole bands at every point.

    The decks are the model bench's ring decks with the corner's header,
    supplies and models and a .temp line after them. The bounds of each
    run are the own end's frequency moved by the expected drift.
    """
    vco = jitter.write_vco(setup)
    ratio = 1 + DRIFT_GUESS * (temp - own_temp)
    jobs = []
    for band in range(modelfit.BANDS):
        guess = curve.centre[band] * ratio
        jobs.append(model.RingJob(f"vmid{band:02d}", band, modelfit.VMID, guess * (1 - model.BOUND_MARGIN),
                                  guess * (1 + model.BOUND_MARGIN)))
    points, _ = model.run_rings(setup, vco, jobs, "vmid", temp=temp)
    check_temperature(setup.work, "vmid", temp)
    centre = {band: frequency for band, _, frequency in points}
    print("# vmid at {:g} C: ".format(temp)
          + " ".join(f"{band}:{centre[band] / 1e9:.4f}" for band in range(modelfit.BANDS)) + " GHz",
          file=sys.stderr)
    shape_points, _ = model.run_rings(setup, vco, model.shape_jobs(setup, whole, centre), "shape", temp=temp)
    check_temperature(setup.work, "shape", temp)
    points = [point for point in points if point[0] not in whole] + shape_points
    try:
        return modelfit.TuningCurve(points)
    except ModelFitError as error:
        raise BenchError(f"tuning fit at {temp:g} C: {error}") from error


def write_pair(setup, blocks, other, own_temp, temp):
    """Parameter files of both ends, alike but for the ring table."""
    paths = []
    for curve, at, name in ((blocks.curve, own_temp, "own"), (other, temp, "other")):
        params, comments = model.model_params(setup, replace(blocks, curve=curve))
        comments = [f"Ring table at {at:g} C, the {name} end of the temperature hold.", *comments]
        paths.append(model.write_checked_params(setup.work / f"{setup.corner}_{at:g}C.params", params,
                                                comments))
    return paths


# ----------------------------------------------------------------------------
# Sweeps in Icarus
# ----------------------------------------------------------------------------

@dataclass
class Sweep:
    mode: int
    start: float        # drift share at calibration, 0 at the own end
    band: int
    icp: int
    lock_v: float
    end_v: float
    min_v: float
    max_v: float
    lost: float         # drift share where lock fell, or -1
    lol: int
    phase_ps: float

    @property
    def held(self):
        return self.lost < 0 and self.lol == 0


def parse_sweeps(text):
    """The temp_hold lines of a tb_model_temp run; raise on a missing, garbled or failing run."""
    sweeps = []
    failures = None
    for raw in text.splitlines():
        line = raw.strip()
        if re.match(r"^(FATAL|ERROR)\b", line) or "$fatal" in line:
            raise BenchError(f"temperature sweep stopped: {line}")
        if line.startswith("assert_failures"):
            match = re.fullmatch(r"assert_failures (\d+)", line)
            if not match or failures is not None:
                raise BenchError(f"temperature sweep line '{line}' is garbled or repeated")
            failures = int(match.group(1))
            continue
        if not line.startswith("temp_hold"):
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        if sorted(fields) != sorted(SWEEP_FIELDS) or len(line.split()) != len(SWEEP_FIELDS) + 1:
            raise BenchError(f"temperature sweep line '{line}' is garbled")
        try:
            values = {key: float(fields[key]) for key in SWEEP_FIELDS}
        except ValueError:
            raise BenchError(f"temperature sweep line '{line}' holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"temperature sweep line '{line}' holds a value that is not finite")
        if values["from"] not in (0.0, 1.0) or values["lol"] not in (0.0, 1.0):
            raise BenchError(f"temperature sweep line '{line}' is out of range")
        sweeps.append(Sweep(int(values["mode"]), values["from"], int(values["band"]), int(values["icp"]),
                            values["lock_v"], values["end_v"], values["min_v"], values["max_v"],
                            values["lost"], int(values["lol"]), values["phase_ps"]))
    if failures is None:
        raise BenchError("temperature sweep printed no assert_failures line")
    if failures:
        raise BenchError(f"temperature sweep: {failures} assertion failures")
    modes = sorted(sweep.mode for sweep in sweeps)
    if modes != list(range(modelfit.MODES)) or len({sweep.start for sweep in sweeps}) != 1:
        raise BenchError(f"temperature sweep gives modes {modes}, not one sweep of each of 0 to 3")
    return sweeps


def compile_sweep(work):
    return model.compile_model(work, SOURCES, "tb_model_temp", "temphold")


def run_sweep(work, program, own, other, start):
    text = ngspice.run_logged(["vvp", "-n", str(program), f"+params={own}", f"+drift_params={other}",
                               f"+from={start}"], work, f"temphold_from{start}.log")
    return parse_sweeps(text)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def margin(sweep, vdda):
    """Least distance of vctrl from the window's edges over one sweep (V, negative outside)."""
    return min(sweep.min_v - WINDOW_EDGE, vdda - WINDOW_EDGE - sweep.max_v)


def hold_figures(sweeps, vdda):
    """1 if every sweep held lock inside the window, and the least margin of them all (V)."""
    if not sweeps:
        raise BenchError("no temperature sweep to judge")
    margins = [margin(sweep, vdda) for sweep in sweeps]
    held = all(sweep.held for sweep in sweeps) and min(margins) >= 0
    return int(held), min(margins)


def lost_temp(sweep, temps):
    """Die temperature where lock fell, from the drift share (0 at temps[0], 1 at temps[1])."""
    if sweep.lost < 0:
        return None
    return temps[0] + sweep.lost * (temps[1] - temps[0])


def far_point(curve, band, mode):
    """vctrl where band reaches the mode's frequency on curve, or None beyond the fitted span."""
    target = modelfit.divide(mode) * modelfit.F_REF

    def excess(vctrl):
        return float(curve.frequency(band, vctrl)) - target

    low, high = curve.low, curve.high
    if excess(low) > 0 or excess(high) < 0:
        return None
    return float(optimize.brentq(excess, low, high, xtol=1e-6))


def tap_drift(sweep, curves, temps):
    """Rise of the varactor tap from 0 to 105 C that keeps this sweep's lock point where it was.

    The tuning is taken as a function of vctrl less the tap, so a tap that
    moves by d with the die moves the lock point by d. The static lock
    points of the band on both ends' curves give the move to cancel. None
    when the band does not reach the mode's frequency within the fitted
    span at either end.
    """
    start, end = (0, 1) if sweep.start == 0 else (1, 0)
    begin = far_point(curves[start], sweep.band, sweep.mode)
    finish = far_point(curves[end], sweep.band, sweep.mode)
    if begin is None or finish is None:
        return None
    return -(finish - begin) * (TEMP_HIGH - TEMP_LOW) / (temps[end] - temps[start])


def state(sweep, temps):
    if sweep.lost >= 0:
        return f"lock lost at {lost_temp(sweep, temps):.1f} C"
    return "held" if sweep.held else "lol set"


def temperature_hold(setup, blocks):
    """Fit the ring at the other end, run the sweeps both ways; return the printed figures."""
    own_temp = corner_temp()
    temp = other_end(own_temp)
    work = setup.work / FOLDER
    work.mkdir(parents=True, exist_ok=True)
    own = replace(setup, work=work)
    other = other_fit(own, blocks.curve, blocks.whole_bands, temp, own_temp)
    paths = write_pair(own, blocks, other, own_temp, temp)
    program = compile_sweep(work)
    with ThreadPoolExecutor(max_workers=2) as pool:
        both = list(pool.map(lambda start: run_sweep(work, program, *paths, start), (0, 1)))
    sweeps = [sweep for group in both for sweep in group]

    curves, temps = (blocks.curve, other), (own_temp, temp)
    for sweep in sweeps:
        start = temps[0] if sweep.start == 0 else temps[1]
        drift = tap_drift(sweep, curves, temps)
        print(f"# temperature hold mode {sweep.mode} from {start:g} C: band {sweep.band}, code {sweep.icp}, "
              f"vctrl {sweep.lock_v:.4f} to {sweep.end_v:.4f} V (range {sweep.min_v:.4f} to "
              f"{sweep.max_v:.4f}), {state(sweep, temps)}, "
              f"lol {sweep.lol}, phase error up to {sweep.phase_ps:.1f} ps, margin "
              f"{margin(sweep, setup.vdda) * 1e3:.1f} mV, tap drift to cancel "
              + ("beyond the fitted span" if drift is None else f"{drift * 1e3:+.0f} mV over 0 to 105 C"),
              file=sys.stderr)
    ok, least = hold_figures(sweeps, setup.vdda)
    drifts = {}
    for mode in range(modelfit.MODES):
        band = next(sweep.band for sweep in sweeps if sweep.mode == mode and sweep.start == 0)
        at = {end: float(curves[end].frequency(band, modelfit.VMID)) for end in (0, 1)}
        cold, hot = (at[0], at[1]) if temps[0] < temps[1] else (at[1], at[0])
        drifts[mode] = (hot - cold) / cold
    return {"ok": ok, "margin_mv": least * 1e3, "sweeps": sweeps, "drift": drifts}


# ----------------------------------------------------------------------------
# Trial of a varactor tap that follows the die temperature
# ----------------------------------------------------------------------------

def shifted_rows(rows, delta):
    """Ring rows of a tap moved by delta: each band's table slid delta along vctrl.

    The varactors see vctrl less the tap, so a tap higher by delta needs
    vctrl higher by delta for the same frequency. Beyond the end rows the
    table is held at the end value, where the varactors are at the end of
    their range.
    """
    bands = {}
    for band, vctrl, frequency in rows:
        bands.setdefault(band, []).append((vctrl, frequency))
    shifted = []
    for band, points in sorted(bands.items()):
        vctrl, frequency = (np.array(column) for column in zip(*sorted(points)))
        moved = np.interp(vctrl - delta, vctrl, frequency)
        shifted += [(band, float(v), float(f)) for v, f in zip(vctrl, moved)]
    return shifted


def tap_trial(work, own, other, temps, drift):
    """Sweeps both ways with the tap moving drift V from 0 to 105 C, at its present value at TEMP_MID."""
    work.mkdir(parents=True, exist_ok=True)
    paths = []
    for source, temp in zip((own, other), temps):
        params = modelfit.read_params(source)
        delta = drift * (temp - TEMP_MID) / (TEMP_HIGH - TEMP_LOW)
        params = replace(params, ring=shifted_rows(params.ring, delta))
        path = work / f"tap{drift * 1e3:+.0f}mV_{temp:g}C.params"
        modelfit.write_params(path, params, [f"{source.name} with the varactor tap {delta * 1e3:+.1f} mV "
                                             f"off its value at {TEMP_MID:g} C"])
        paths.append(path)
    program = compile_sweep(work)
    return [sweep for start in (0, 1) for sweep in run_sweep(work, program, *paths, start)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoarlo.bench.temphold",
                                     description="temperature hold with a varactor tap that follows the die")
    parser.add_argument("own", type=Path, help="parameter file of the corner's own temperature")
    parser.add_argument("other", type=Path, help="parameter file of the other end")
    parser.add_argument("--temps", type=float, nargs=2, required=True, help="temperatures of both files (C)")
    parser.add_argument("--drift", type=float, nargs="+", required=True,
                        help="tap change from 0 to 105 C (V), one trial each")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        vdda = modelfit.read_params(args.own).scalars["vdda"]
        for drift in args.drift:
            sweeps = tap_trial(args.out / f"tap{drift * 1e3:+.0f}mV", args.own, args.other, args.temps, drift)
            ok, least = hold_figures(sweeps, vdda)
            for sweep in sweeps:
                print(f"# tap {drift * 1e3:+.0f} mV, mode {sweep.mode} from "
                      f"{args.temps[int(sweep.start)]:g} C: band {sweep.band}, vctrl {sweep.lock_v:.4f} to "
                      f"{sweep.end_v:.4f} V, {state(sweep, args.temps)}, "
                      f"margin {margin(sweep, vdda) * 1e3:.1f} mV")
            print(f"tap_drift_mv = {drift * 1e3:.0f}, temp_hold_ok = {ok}, temp_hold_margin_mv = {least * 1e3:.1f}")
    except (BenchError, ModelFitError, OSError) as error:
        print(f"temperature hold trial failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
