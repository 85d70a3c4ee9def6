# ============================================================================
# modelfit.py   Model parameters, tuning fit and loop figures
# ============================================================================

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from hoarlo.loopnoise import Loop, LoopError

BANDS         = 32
MODES         = 4
CODES         = 64
VMID          = 1.25
F_REF         = 100e6
REQUIRED_ICP  = (1, 8, 16, 32, 63)
RELOCK_CHANGES = 12

SCALAR_KEYS = ("corner", "vdda", "pfd_reset_s", "pfd_window_s", "refrx_delay_s", "div_delay_s",
               "lpf_r", "lpf_c1", "lpf_c2", "preset_tau_s", "ready_delay_s", "ring_settle_s")


class ModelFitError(ValueError):
    """Parameters, a tuning fit or a model run that cannot be used."""


def modulus(mode):
    return 5 + mode


def divide(mode):
    return 4 * modulus(mode)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

@dataclass
class LoopFigures:
    crossover_hz: float
    bandwidth_hz: float
    phase_margin_deg: float


def loop_figures(icp, kvco, r, c1, c2, n, delay, fref=F_REF):
    """Crossover, closed-loop -3 dB bandwidth and phase margin of the type-2 third-order loop.

    delay is the loop's own delay in seconds (divider, and detector to pump).
    It enters the open loop as exp(-s delay), so it takes 360 f delay degrees
    from the margin at the crossover f and leaves the gain alone.
    """
    try:
        loop = Loop(float(icp), float(kvco), float(r), float(c1), float(c2), int(n), fref, float(delay))
    except (TypeError, ValueError, LoopError) as error:
        raise ModelFitError(f"loop values: {error}") from error

    def excess(log_frequency):
        return math.log(abs(loop.open_loop(10 ** log_frequency)))

    if excess(2) <= 0 or excess(10) >= 0:
        raise ModelFitError("the open loop does not cross unity gain between 100 Hz and 10 GHz")
    crossover = 10 ** optimize.brentq(excess, 2, 10, xtol=1e-12)

    # the delay's phase is added apart, so that it never wraps past -180 deg
    undelayed = replace(loop, delay=0.0)
    margin = 180 + math.degrees(float(np.angle(undelayed.open_loop(crossover)))) \
        - math.degrees(2 * math.pi * crossover * loop.delay)
    try:
        bandwidth = loop.bandwidth()
    except LoopError as error:
        raise ModelFitError(str(error)) from error
    return LoopFigures(crossover, bandwidth, margin)


# ----------------------------------------------------------------------------
# Tuning curve
# ----------------------------------------------------------------------------

class TuningCurve:
    """Ring frequency over band and vctrl from one vmid point a band and a few whole bands.

    The period is the sum of a band term and a vctrl term, because the band
    bank and the varactors load the same nodes. Each whole band gives the
    vctrl term as the period less its value at vmid, and a band without one
    takes it by linear interpolation between the nearest whole bands.
    """

    def __init__(self, points, bands=BANDS, vmid=VMID):
        self.vmid = vmid
        self.bands = bands
        table = {}
        for band, vctrl, frequency in points:
            band, vctrl, frequency = int(band), float(vctrl), float(frequency)
            if not 0 <= band < bands:
                raise ModelFitError(f"band {band} outside 0..{bands - 1}")
            if not (math.isfinite(vctrl) and math.isfinite(frequency) and frequency > 0):
                raise ModelFitError(f"band {band}: point ({vctrl}, {frequency}) is not usable")
            row = table.setdefault(band, {})
            if vctrl in row:
                raise ModelFitError(f"band {band}: vctrl {vctrl} given twice")
            row[vctrl] = frequency

        self.centre = {}
        for band in range(bands):
            row = table.get(band, {})
            match = [v for v in row if abs(v - vmid) < 1e-9]
            if not match:
                raise ModelFitError(f"band {band} has no point at vmid ({vmid} V)")
            self.centre[band] = row[match[0]]

        self.shapes = {}
        for band, row in table.items():
            if len(row) < 4:
                continue
            vctrl = np.array(sorted(row))
            period = np.array([1 / row[v] for v in vctrl]) - 1 / self.centre[band]
            self.shapes[band] = interpolate.CubicSpline(vctrl, period, extrapolate=False)
        if not self.shapes:
            raise ModelFitError("no band has four points or more, so the vctrl shape is unknown")
        self.low = max(float(shape.x[0]) for shape in self.shapes.values())
        self.high = min(float(shape.x[-1]) for shape in self.shapes.values())

    def _weights(self, band):
        whole = sorted(self.shapes)
        below = [b for b in whole if b <= band]
        above = [b for b in whole if b >= band]
        if not below:
            return [(above[0], 1.0)]
        if not above:
            return [(below[-1], 1.0)]
        low, high = below[-1], above[0]
        if low == high:
            return [(low, 1.0)]
        share = (band - low) / (high - low)
        return [(low, 1 - share), (high, share)]

    def _check(self, band, vctrl):
        if band not in self.centre:
            raise ModelFitError(f"band {band} outside 0..{self.bands - 1}")
        vctrl = np.asarray(vctrl, dtype=float)
        if np.any(vctrl < self.low - 1e-9) or np.any(vctrl > self.high + 1e-9):
            raise ModelFitError(f"vctrl outside the fitted span {self.low:.3f} to {self.high:.3f} V")
        return np.clip(vctrl, self.low, self.high)

    def period(self, band, vctrl):
        vctrl = self._check(band, vctrl)
        shape = sum(weight * self.shapes[whole](vctrl) for whole, weight in self._weights(band))
        return 1 / self.centre[band] + shape

    def frequency(self, band, vctrl):
        return 1 / self.period(band, vctrl)

    def gain(self, band, vctrl):
        """Kvco in Hz/V, the local slope of the curve."""
        vctrl = self._check(band, vctrl)
        slope = sum(weight * self.shapes[whole].derivative()(vctrl)
                    for whole, weight in self._weights(band))
        return -slope * self.frequency(band, vctrl) ** 2

    def table(self, band):
        """Grid points and frequencies of band for the model, never falling with vctrl.

        A cubic spline can overshoot between two nearly flat points at the
        low end (band 28 at fast dipped 8 MHz below both of its neighbours
        near 0.65 V). A falling stretch in the model's table gave its loop
        the wrong sign there, and vctrl ran away, so each frequency is held
        at least at every frequency below it on the grid.
        """
        vctrl = self.grid()
        frequency = np.maximum.accumulate(np.array([float(self.frequency(band, value)) for value in vctrl]))
        return vctrl, frequency

    def grid(self, step=0.05):
        first = math.ceil(self.low / step - 1e-9) * step
        points = np.arange(first, self.high + 1e-9, step)
        points = np.round(points, 6)
        edges = [value for value in (self.low, self.high) if np.min(np.abs(points - value)) > 1e-6]
        return np.unique(np.concatenate([points, np.round(edges, 6)]))

    def nearest_band(self, target):
        """Band whose vmid frequency is nearest the target, as the band search keeps it."""
        return min(self.centre, key=lambda band: abs(self.centre[band] - target))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

@dataclass
class ModelParams:
    scalars: dict
    ring: list = field(default_factory=list)      # (band, vctrl, frequency)
    icp: dict = field(default_factory=dict)       # code: (up, dn) in A


def format_params(params, comments=()):
    missing = [key for key in SCALAR_KEYS if key not in params.scalars]
    if missing:
        raise ModelFitError(f"parameters lack {', '.join(missing)}")
    for code in REQUIRED_ICP:
        if code not in params.icp:
            raise ModelFitError(f"pump code {code} is missing")
    lines = [f"# {text}" if text else "#" for text in comments]
    for key in SCALAR_KEYS:
        value = params.scalars[key]
        if key == "corner":
            if not re.fullmatch(r"\S+", str(value)):
                raise ModelFitError(f"corner name '{value}' is not one word")
            lines.append(f"{key:<14}{value}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise ModelFitError(f"{key} is not finite")
        lines.append(f"{key:<14}{value:.6g}")
    lines.append("")
    for code in sorted(params.icp):
        up, dn = params.icp[code]
        if not (1 <= code < CODES and up > 0 and dn > 0):
            raise ModelFitError(f"pump code {code}: up {up} A and dn {dn} A are not usable")
        lines.append(f"icp  {code:2d}  {up:.6e}  {dn:.6e}")
    lines.append("")
    for band, vctrl, frequency in params.ring:
        if not (0 <= band < BANDS and frequency > 0 and math.isfinite(vctrl)):
            raise ModelFitError(f"ring point ({band}, {vctrl}, {frequency}) is not usable")
        lines.append(f"ring {band:2d}  {vctrl:.4f}  {frequency:.7e}")
    return "\n".join(lines) + "\n"


def write_params(path, params, comments=()):
    Path(path).write_text(format_params(params, comments))


def read_params(path):
    """Read a parameter file as the model's reader does, with the same refusals."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelFitError(f"cannot read parameter file {path}: {error.strerror}") from error
    scalars = {}
    ring = []
    icp = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        try:
            if words[0] == "ring":
                if len(words) != 4:
                    raise ValueError
                band, vctrl, frequency = int(words[1]), float(words[2]), float(words[3])
                if not 0 <= band < BANDS or frequency <= 0:
                    raise ModelFitError(f"{where}: ring row out of range")
                ring.append((band, vctrl, frequency))
            elif words[0] == "icp":
                if len(words) != 4:
                    raise ValueError
                code, up, dn = int(words[1]), float(words[2]), float(words[3])
                if not 1 <= code < CODES or up <= 0 or dn <= 0 or code in icp:
                    raise ModelFitError(f"{where}: icp row out of range or repeated")
                icp[code] = (up, dn)
            elif words[0] in SCALAR_KEYS:
                if len(words) != 2 or words[0] in scalars:
                    raise ValueError
                scalars[words[0]] = words[1] if words[0] == "corner" else float(words[1])
            else:
                raise ModelFitError(f"{where}: unknown key '{words[0]}'")
        except ValueError as error:
            if isinstance(error, ModelFitError):
                raise
            raise ModelFitError(f"{where}: cannot parse '{line.strip()}'") from None
    missing = [key for key in SCALAR_KEYS if key not in scalars]
    if missing:
        raise ModelFitError(f"{path}: keys {', '.join(missing)} missing")
    for band in range(BANDS):
        if sum(1 for row in ring if row[0] == band) < 2:
            raise ModelFitError(f"{path}: band {band} has fewer than 2 ring rows")
    for code in REQUIRED_ICP:
        if code not in icp:
            raise ModelFitError(f"{path}: icp code {code} missing")
    return ModelParams(scalars, ring, icp)


# ----------------------------------------------------------------------------
# Model run output
# ----------------------------------------------------------------------------

@dataclass
class ModelRun:
    cold_start_us: dict = field(default_factory=dict)
    icp_code: dict = field(default_factory=dict)
    band_code: dict = field(default_factory=dict)
    dcount: dict = field(default_factory=dict)
    lock_vctrl: dict = field(default_factory=dict)
    relock_us: dict = field(default_factory=dict)
    phase: list = field(default_factory=list)
    assert_failures: int | None = None


LINE_FORMS = {
    "cold_start_us": (r"(\d+) (\S+)", "cold_start_us"),
    "icp_code":      (r"(\d+) (\d+)", "icp_code"),
    "band_code":     (r"(\d+) (\d+)", "band_code"),
    "dcount":        (r"(\d+) (\d+)", "dcount"),
    "lock_vctrl":    (r"(\d+) (\S+)", "lock_vctrl"),
    "relock_us":     (r"(\d+) (\d+) (\S+)", "relock_us"),
    "phase":         (r"(-?\d+) (\S+)", "phase"),
    "assert_failures": (r"(\d+)", "assert_failures"),
}


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ModelFitError(f"model output line '{line}' holds '{text}', not a number") from None
    if not math.isfinite(value):
        raise ModelFitError(f"model output line '{line}' holds a value that is not finite")
    return value


def parse_model_output(text, run):
    """The figures of one tb_model_run run; raise on a missing, garbled or failing run."""
    if run not in ("cold", "relock", "step"):
        raise ModelFitError(f"unknown model run '{run}'")
    result = ModelRun()
    for raw in text.splitlines():
        line = raw.strip()
        if re.match(r"^(FATAL|ERROR)\b", line) or "$fatal" in line:
            raise ModelFitError(f"model run {run} stopped: {line}")
        words = line.split(None, 1)
        if not words or words[0] not in LINE_FORMS:
            continue
        form, name = LINE_FORMS[words[0]]
        match = re.fullmatch(form, words[1].strip() if len(words) > 1 else "")
        if not match:
            raise ModelFitError(f"model output line '{line}' is garbled")
        if name == "assert_failures":
            if result.assert_failures is not None:
                raise ModelFitError("model output has two assert_failures lines")
            result.assert_failures = int(match.group(1))
        elif name == "relock_us":
            key = (int(match.group(1)), int(match.group(2)))
            result.relock_us.setdefault(key, [])
            result.relock_us[key].append(_number(match.group(3), line))
        elif name == "phase":
            result.phase.append((int(match.group(1)), _number(match.group(2), line)))
        else:
            mode = int(match.group(1))
            if not 0 <= mode < MODES:
                raise ModelFitError(f"model output line '{line}' names mode {mode}")
            table = getattr(result, name)
            if mode in table:
                raise ModelFitError(f"model output gives {name} of mode {mode} twice")
            value = match.group(2)
            table[mode] = int(value) if name in ("icp_code", "band_code", "dcount") else _number(value, line)

    if result.assert_failures is None:
        raise ModelFitError(f"model run {run} printed no assert_failures line")
    if result.assert_failures != 0:
        raise ModelFitError(f"model run {run}: {result.assert_failures} assertion failures")
    if run == "cold":
        for name in ("cold_start_us", "icp_code", "band_code", "dcount", "lock_vctrl"):
            table = getattr(result, name)
            if sorted(table) != list(range(MODES)):
                raise ModelFitError(f"model run cold gives {name} for modes {sorted(table)}, not 0 to 3")
    elif run == "relock":
        count = sum(len(values) for values in result.relock_us.values())
        if count != RELOCK_CHANGES:
            raise ModelFitError(f"model run relock gives {count} relock times, not {RELOCK_CHANGES}")
    else:
        if 3 not in result.lock_vctrl or 3 not in result.icp_code:
            raise ModelFitError("model run step reports no lock in mode 3")
        cycles = [cycle for cycle, _ in result.phase]
        if not cycles or cycles != list(range(cycles[0], cycles[0] + len(cycles))) or cycles[0] > 0:
            raise ModelFitError("model run step gives no unbroken phase record through the step")
    return result
