# ============================================================================
# trim.py   Pump-current trim law of hoarlo_ctrl
# ============================================================================

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

F_REF        = 100e6
KVCO_CYCLES  = 500          # reference cycles of each Kvco count
PRESET_LOW   = 0.90         # design preset taps (V)
PRESET_HIGH  = 1.60
CODE_RANGE   = (1, 63)


class TrimError(ValueError):
    """A trim constant or count the law cannot use."""


def trim_constant(source=None):
    """Reset value of the logic's trim constant Ktrim, read from the RTL."""
    source = Path(source or ROOT / "rtl" / "hoarlo_ctrl.sv")
    match = re.search(r"KTRIM_RESET\s*=\s*16'd(\d+)\s*;", source.read_text())
    if match is None:
        raise TrimError(f"{source} holds no KTRIM_RESET")
    return int(match.group(1))


def count_difference(f_low, f_high):
    """div4_clk count difference of the logic's two Kvco windows, as the logic's counter rounds it."""
    return int(round((f_high - f_low) * KVCO_CYCLES / F_REF / 4))


def trim_law(modulus, dcount, ktrim):
    """icp = round(Ktrim * M / dcount), clipped to the pump's codes."""
    if dcount <= 0:
        raise TrimError(f"count difference {dcount} is not positive")
    return int(np.clip(round(ktrim * modulus / dcount), *CODE_RANGE))
