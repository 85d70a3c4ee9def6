# Operating point of the loop decks at fast

## 1 Failure

At the fast corner the loop bench stopped at its first deck with the detector and pump on transistors (the settling run's probe), because the operating point failed: gmin and source stepping failed, and the transient operating point stopped with "timestep too small" at the bias core (xbias.xq1). The deck of the whole loop failed in the same way. The fit probes, in which the pump and filter are bench aids, ran.

## 2 Cause

The decks hold vctrl and the top plate of C1 at the lock point with .ic, which ngspice enforces during the operating point. Without the .ic the operating point converged, with vctrl at 38 mV. With it, none of the following converged (fast, schematic, 2026-12-20): trap or gear integration, the sparse solver or KLU, itl1=1000 with 100 gmin and source steps, noopiter, .ic on C1 alone, diode loads in place of resistors on the aid's bias outputs, and the pump disabled for the first 100 ps. The cause inside the pump and bias was not isolated.

## 3 Fix

Every loop deck sets `.option rshunt=1e12`, which places 1 TΩ from every node to ground, the size of the default gmin. With it the operating point of the whole loop at fast converged. The added current is about 1.3 pA at vctrl, which moves C1 by well under 1 µV over a 1.2 µs run. The circuit is unchanged.

## 4 The spur decks

The spur bench holds vctrl at the lock point the same way, and on the pump with CMOS switch drives its first lock deck failed its operating point at fast in the same way (gmin, true gmin and source stepping failed, then "Transient op failed, timestep too small"; bench spur, fast, 2026-12-21, schematic). Its decks now set the same `.option rshunt=1e12`.

## 5 Typical, after the isolation cascode

Once the pump carried the isolation cascode under its dn switches, the settling probe at typical failed its operating point in the same way, with rshunt set ("trouble with xpll.xbias.xq1"; bench loop, typical, 2026-12-21, schematic). The same deck with .nodeset start values on the bias block, the ones the vco and duty benches already use, converged by dynamic gmin stepping. Every loop deck now carries those start values. They fix no voltage, so the solution is the one the deck had before wherever it converged.

## 6 Typical, whole loop

With the start values in place, the whole-loop probe of the short run at typical still failed its operating point at xpll.xbias.xq1, with rshunt at 1 Tohm, while the settling run of the same bench locked (static phase -3.1 ps, spread 4.7 ps; bench loop, typical, 2026-12-21, schematic). Copies of that probe deck were run with single changes: a start value on ready, KLU, gmin at 1e-10, and raised iteration and stepping limits all failed, and rshunt at 1 Gohm converged. The whole-loop decks (short run, its probes, and the whole run) now set rshunt=1e9. It leaks about 1.3 nA from vctrl against a pump current of about 56 µA, which is about 0.2 ps of static phase and 40 µV/µs of drift on C1. A first version set 1 Gohm in every loop deck, and the settling aid then ran at 2.845 GHz where its law gives 3.2 GHz, because the shunt drains its phase and state nodes (bench loop, typical, 2026-12-21, in a clean-clone sign-off run that was stopped for it). Decks with bench aids keep 1 Tohm.

## 7 Still open at typical

With 1 Gohm the whole-loop probe at typical converged at vctrl presets of 1.3410 V and 1.3428 V, but the second probe of the bench on a clean clone, at 1.3448 V, failed its operating point again in the delta-Vbe core (loop bench, typical, 2026-12-21, schematic). A shunt therefore only moves the failure, and the fragile solve of the bias core with vctrl held remains the open cause. lock_typical stays on the open list until the whole-loop operating point converges at every preset.
