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

The merge is taken with start values for the new core. The bias block alone was solved at typical, slow and fast (an operating point of hoarlo_bias with diode loads, 2026-12-22, schematic), and BIAS_START of the loop bench and the power deck carry its values at typical, with the nodes near vdda written from vdda. The core node xbias.na is 0.657 V at typical, 0.553 V at slow and 0.688 V at fast, and the new node xbias.pf of the ready filter has a value too. The duty deck keeps the shunt, and the spur lock deck keeps its second try at gmin 1e-11 S.

The short run's start point tries BIAS_START, then no start values. A trial that also tried the settling deck's solved bias nodes before no start values gained nothing (at slow both BIAS_START and those nodes failed and no start values converged), and that guess went when the two runs were made side by side. A lock probe that fails from every guess is bridged by a start point halfway between it and the last probe that converged. In the loop bench runs of commit a063769 (signoff sim, 2026-12-22, schematic) the short run's start point converged from BIAS_START at typical and fast and from no start values at slow, and no probe needed the bridge. Every corner locked. The power deck converged from the new values at typical (38.51 mW) in the clean-clone CI run of commit eacc9a6, after its operating point had failed at xpll.xbias.xq1a without them (bench power, typical, 2026-12-22).
