# ============================================================================
# loopmodel.py   Model step run beside the loop bench's short run
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

from hoarlo import modelfit
from hoarlo.bench import jitter, model, ngspice
from hoarlo.bench.ngspice import BenchError
from hoarlo.modelfit import ModelFitError
from hoarlo.waves import WaveError

CHAIN_NODES = ("vcop", "vcon", "divp", "divn", "div2p", "div2n", "div4p", "div4n")


@dataclass
class Measured:
    """What the loop bench has measured on its own decks at the corner."""
    band: int
    icp: int
    ring: tuple          # (vctrl, frequency) points of the band
    lock_vctrl: float
    receiver: float
    divider: float | BenchError   # the reason, where the run gave no delay


# ----------------------------------------------------------------------------
# Measured in the loop bench's decks
# ----------------------------------------------------------------------------

def divider_delay(time, columns, vdd, name):
    """Ring crossing to fb_clk through the whole divider, from a transistor loop run's vectors.

    A run whose edges cannot be traced gives the BenchError in place of the
    delay, so that the run's own figures stand and only the model's fit fails.
    """
    try:
        renamed = {}
        for node in CHAIN_NODES:
            if f"v(xpll.{node})" not in columns:
                raise BenchError(f"{name} wrote no vector v(xpll.{node})")
            renamed[f"v({node})"] = columns[f"v(xpll.{node})"]
        for node in ("v(div4_clk)", "v(fb_clk)"):
            if node not in columns:
                raise BenchError(f"{name} wrote no vector {node}")
            renamed[node] = columns[node]
        return (model.chain_delay(time, renamed, vdd, name)
                + model.retime_delay(time, renamed, vdd, name))
    except (BenchError, WaveError, ValueError) as error:
        return BenchError(f"divider delay from {name}: {error}")


# ----------------------------------------------------------------------------
# Fit and run
# ----------------------------------------------------------------------------

def ring_rows(band, points):
    """The band's measured points, and every other band scaled from them by the band bank's law.

    The step run holds the band, so only the measured band is used; the
    parameter file must still list two rows a band.
    """
    if len(points) < 2:
        raise BenchError(f"band {band}: {len(points)} ring points, 2 needed")
    rows = []
    for other in range(modelfit.BANDS):
        scale = (1 + model.BAND_UNIT * band) / (1 + model.BAND_UNIT * other)
        rows += [(other, float(vctrl), float(frequency) * scale) for vctrl, frequency in sorted(points)]
    return rows


def pump_rows(icp, currents):
    """The measured code, and the codes that the file must list scaled from it by their unit count."""
    up, dn = currents
    rows = {code: (up * code / icp, dn * code / icp) for code in modelfit.REQUIRED_ICP}
    rows[icp] = (up, dn)
    return rows


def fit(setup, measured, folder="model"):
    """Parameter file and compiled model at setup's corner; only the pump, filter and reset are measured here."""
    if isinstance(measured.divider, Exception):
        raise measured.divider
    work = Path(setup.work) / folder
    work.mkdir(parents=True, exist_ok=True)
    own = ngspice.Setup.moved(setup, work)
    runs = jitter.Runs(own, 1)

    runs.run("filter", model.filter_deck(own, "filter", measured.lock_vctrl))
    r, c1, c2 = model.filter_values(own, "filter")
    runs.run("pfd", jitter.pfd_deck(own, "pfd"))
    reset = model.reset_width(own, "pfd")
    pump = model.measure_codes(own, runs, [measured.icp], "pump")[measured.icp]
    print(f"# model fit: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
          f"reset {reset * 1e12:.0f} ps, code {measured.icp} {pump[0] * 1e6:.2f}/{pump[1] * 1e6:.2f} uA, "
          f"receiver {measured.receiver * 1e12:.0f} ps, divider {measured.divider * 1e12:.0f} ps",
          file=sys.stderr)

    scalars = {"corner": setup.corner, "vdda": setup.vdda, "pfd_reset_s": reset,
               "pfd_window_s": model.PFD_WINDOW_S, "refrx_delay_s": measured.receiver,
               "div_delay_s": measured.divider, "lpf_r": r, "lpf_c1": c1, "lpf_c2": c2,
               "preset_tau_s": model.PRESET_TAU_S, "ready_delay_s": model.READY_DELAY_S,
               "ring_settle_s": model.RING_SETTLE_S}
    params = modelfit.ModelParams(scalars, ring_rows(measured.band, measured.ring),
                                  pump_rows(measured.icp, pump))
    comments = [
        f"Model parameters at corner {setup.corner}, fitted by the loop bench for its step run.",
        f"Ring: band {measured.band} from the bench's oscillator probes, the other bands scaled",
        f"from it and not measured. Pump: code {measured.icp} measured at vmid, the other codes scaled",
        "from it and not measured. Filter at the lock point, reset from the detector deck,",
        "receiver and divider delays from the bench's own transistor loop decks.",
        "pfd_window_s is the design value and preset_tau_s, ready_delay_s and ring_settle_s",
        "are planning estimates, not measured here.",
    ]
    path = work / f"{setup.corner}.params"
    try:
        modelfit.write_params(path, params, comments)
        modelfit.read_params(path)
    except ModelFitError as error:
        raise BenchError(f"parameter file: {error}") from error
    return work, path, model.compile_model(work)


def step_phase(setup, measured, folder="model"):
    """The model's step run with the band and pump code held at the measured ones."""
    work, params, program = fit(setup, measured, folder)
    result = model.run_model(work, program, params, "step",
                             [f"+band={measured.band}", f"+icp={measured.icp}"])
    for name, wanted, table in (("band", measured.band, result.band_code),
                                ("pump code", measured.icp, result.icp_code)):
        if table.get(3) != wanted:
            raise BenchError(f"the model's step run locked with {name} {table.get(3)}, not {wanted}")
    return result.phase
