# Operating points of the merged bias, oscillator and divider repairs

## 1 Failure

The bias core of unit HBT arrays, the filtered varactor taps, the divider's slave latch and halved level-shifter pair and the pump's tied preset nodes were merged and run together on 2026-12-22 (merge d897bb9, schematic). In a clean-clone sign-off run of that tree (commit beac247) three decks lost their operating point, as listed in the following table.

| bench, corner | what failed |
|---|---|
| duty, fast sample 1, slow samples 1 and 8 | every stepping method, then the transient operating point |
| spur, slow | the lock deck's operating point fell back to the transient one and left vctrl at 0.6308 V against 1.3238 V |
| loop, fast | all eight start decks of the whole transistor loop for the short run (NaN in the bias core, or vctrl not held) |

## 2 Cause

The operating point of these decks with vctrl held is poorly conditioned. The spur lock deck converged at 1.323758 V and failed at 1.323755 V on the same circuit. The start values of the bias block in the duty, vco, push and loop decks were written for the earlier core (xbias.na 0.69 V against about 0.55 to 0.64 V on the new one). A copy of the first failing loop start deck at fast converged after dynamic gmin stepping, with vctrl held at 1.27975 V and ready high, once those start values were removed (plain ngspice, 2026-12-22). The same copy with gmin at 1e-10 or 1e-11 S, or with the div4 bench's tolerances, still failed.

## 3 Fix

Not made in this version, because the merge is not taken (open item merged_repairs_operating_points). In the merge the duty deck carries the 1 Tohm shunt of the whole-chip decks, after which the three duty samples converged, and the spur lock deck is run again with gmin at 1e-11 S where it loses vctrl, after which the spur bench met its row at every corner. The next step is start values for the new core, or none, in the vco, duty, push and loop decks, with the loop bench run at fast first.
