# Operating points of the bias and oscillator trials

## 1 Failure

Two repairs were merged and run together in the sign-off run of a clean clone on 2026-12-21 (commit 0697574, schematic): a bias core of eight unit HBT instances a side with the ready filter on its own gate line, and an oscillator with varactor taps from the vbg-derived ring bias, hv PMOS varactors and a filtered tail gate. The oscillator, duty, model, power, div4, div58 and refrx benches met their rows at every corner, and the loop bench's settling runs locked at every corner, but two decks lost their operating point, as listed in the following table.

| bench, corner | what failed |
|---|---|
| cp, fast | the window sweep's operating point at vctrl 0.5 V (dynamic and true gmin stepping, source stepping and the transient op all failed, trouble with xbias.xq1a), and the bench then ran past its 20-minute time-out |
| spur, slow | the lock deck's operating point fell back to ngspice's transient op and left vctrl at 0.63 V against its .ic of 1.3238 V |

Earlier, in the oscillator trial's own runs on the present bias, sample 9 of the duty bench at typical had no operating point (trouble with xbias.xq1), and in the bias trial's own runs 3 of its 30 mismatch samples stopped with timestep too small at xq1a.

## 2 Cause

The cause is in the pump, not in the bias core. While the preset is off, the tail of the preset buffer (pe0, pt) and one midpoint of the tap-select stacks (n4 at code 00) have no DC path but the leakage of off transistors. Dynamic gmin stepping in the cp deck at fast reached 1e-12 S and failed on its last step, where these nodes moved by up to 1.34 V, and the spur lock deck at slow failed in the same way. ngspice named the first unit transistor of the bias core, which was not at fault. Start values on the bias block only changed the solver's path, so they helped one sweep and not the next (note Floating nodes of the pump and the lost operating points).

## 3 Fix

Each tap-select midpoint is tied to its own tap while the switch on the vtap side is off, and the preset buffer's tail is held at vss while the preset is off. With this, the cp bench at fast runs all three sweeps and meets its rows (charge_skew_ps -2.92, pulse_margin_ps 146.8, idda_ua 578.8), and the spur lock deck at slow holds vctrl at 1.32376 V (schematic, 2026-12-22).
