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

## 7 A shunt only moved the failure

With 1 Gohm the whole-loop probe at typical converged at vctrl presets of 1.3410 V and 1.3428 V, but the second probe of the bench on a clean clone, at 1.3448 V, failed its operating point again in the delta-Vbe core (loop bench, typical, 2026-12-21, schematic). A shunt therefore only moves the failure, and the fragile solve of the bias core with vctrl held remains the open cause. Section 8 gives the fix.

## 8 Fix at typical: one start point for the whole loop

A sweep of the whole-loop probe deck at typical over eight vctrl presets from 1.30 V to 1.40 V (copies of the bench's deck, operating point and one time step each, 2026-12-21, schematic) showed that Newton's method from the bias block's start values never converges at once: seven presets converged by dynamic gmin stepping, after 30 to 100 s, and 1.346 V failed every stepping method. The same deck with every node's start value taken from one converged operating point converged in its first Newton try, in about 5 s, at 1.3448 V and 1.346 V (both failing before) and at 1.30 V, from a start point at 1.35 V or at 1.40 V.

The loop bench now solves the whole loop's operating point once, at the fitted lock point, with detector off and one step of 1 ps, and writes every node's voltage (ngspice wrnodev). Every later whole-loop deck (the probes, and the short or whole run) takes those values as .nodeset lines in place of the bias block's. If that one operating point fails, it is tried again at vctrl 20 mV above, 20 mV below and 40 mV above the lock point, four tries in all, and the bench stops if none converges. The bench also stops if the start point has ready low. The values fix no voltage: each deck still solves its own operating point with vctrl held by its .ic line, so the divider state and the alignment of probe and run still come from one and the same operating point. The reader of the wrnodev file fails on a missing file, an unreadable line or a file without values (tests/test_loop_start.py).

With it, the loop bench on a clean clone at typical (signoff sim, 2026-12-21, schematic) converged the start point at the lock point (1.3428 V, 18.5 s CPU) and both whole-loop probes, the second at 1.3448 V where the bench had stopped before, and printed locked = 1 (short run: start error -0.39 ps, 32 cycles every period, step corrected from -507 to -134 ps).

## 9 Slow: a fallback that drops the held node

In the clean-clone sign-off run of 2026-12-21 the loop bench at slow fitted the oscillator (band 1, 575 MHz/V, lock at 1.1555 V), but its settling probe at 1.1555 V ran at 2.847 GHz and the next at 1.769 V at 3.553 GHz, so no lock point was found. The log shows that dynamic gmin, true gmin and source stepping all failed, and ngspice then used its transient fallback ("Transient op started ... finished successfully"). A copy of the deck that printed the operating point showed vctrl at 0.542 V where its .ic line sets 1.1555 V: the fallback does not hold .ic nodes. The same copy without the bias block's start values (which are typical-corner values) converged by dynamic gmin stepping with vctrl at 1.1555 V.

Every deck of the loop bench now saves vctrl, and the bench stops on a deck whose vctrl at time zero is more than 1 mV from its .ic value; the spur bench checks its lock decks the same way (check_held in hoarlo/bench/ngspice.py, tests in tests/test_bench_ngspice.py). No deck of the typical or fast loop runs, and no spur deck, used the fallback in that sign-off run. The settling decks then got their own start point, and the probes a fallback to other start values, as described in Lock of the loop bench at slow.
