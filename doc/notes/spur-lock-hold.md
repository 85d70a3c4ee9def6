# Spur lock deck losing vctrl at slow

## 1 Failure

In the sign-off run of a clean clone on 2026-12-22 (schematic, the unit-array bias core and the tied preset nodes of the pump), the spur bench at slow stopped in its first lock deck. Dynamic gmin stepping, true gmin stepping and source stepping all failed, ngspice fell back to its transient operating point, which does not keep the .ic on vctrl, and vctrl started at 0.6308 V against 1.3238 V. The same deck had converged after dynamic gmin stepping in a run of the same circuits earlier that day.

## 2 Cause

The two decks differ only in the held vctrl, 1.323755 V in the failing run and 1.323758 V in the converging one, because the lock point comes out of the bench's own gain runs. The lock deck's operating point with vctrl held is poorly conditioned, as the power deck's is (note Power bench operating point with the present level shifter), and a change of 3 µV decides whether the stepping reaches it. No single device was found at fault.

## 3 Fix

A lock deck whose operating point does not hold vctrl is run again with gmin raised from ngspice's 1e-12 S to 1e-11 S. A copy of the failing deck converged that way after dynamic gmin stepping with vctrl held at 1.323755 V, where it had failed with vctrl moved 1 mV up as well. At 1e-11 S a junction draws 10 pA a volt, far below the pump's own leakage and the drift that the bench resolves. Any other failure of the deck still stops the bench, and so does a deck that holds vctrl with neither value.
