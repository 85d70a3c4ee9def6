# Restarted ring windows of the model bench

## 1 Failure

The ring's start after vco_en takes about 10 µs, and the tail after a band change several hundred nanoseconds. At 50 steps a 3.2 GHz cycle the ring with its loads costs about 3.5 ms a step at typical and about twice that at slow, so a continuous run of 2.5 µs would take about 23 CPU minutes at typical, against about one minute that the bench may add.

A first try carried the slow nodes in a run of the unkicked ring with trap and 2 ns steps. By 5 µs after vco_en the ring had left its balanced point (vcop 2.28 V and vcon 1.97 V), and the run had not reached 12 µs after 14 CPU minutes, when it was stopped (typical, 2026-12-23, schematic, not kept).

## 2 Cause

An unkicked ring sits on its balanced operating point, which is unstable. Trap leaves that mode undamped at steps far longer than a ring cycle, so rounding grew once the tail current was up, and the solver then needed ring-cycle steps. The slow nodes themselves (tail gate, tap mirror, ladder, tap filters, band bank hold nodes) are resistor and capacitor chains fed by DC currents, and the varactor wells and the tail gate carry no DC current from the ring, so their settled values do not depend on whether the ring oscillates.

## 3 Fix

The hold decks run the unkicked ring with gear, which damps the balanced mode at these steps, 10 ns at most after vco_en and 2 ns after a band change, and write every node at each window's time with `wrnodev`. Each window deck holds every node at the written value with `.ic` while ngspice solves its operating point, kicks the ring and runs trap at 50 steps a 3.2 GHz cycle, and its frequency is timed over 3 periods from the second rising crossing after the ring first reaches 90% of its swing. A window from the operating point gives the final frequency the same way. A window whose kick dies away gives 0, a ring that is not running.

Against the continuous run of note Ring settling after a band change, the windows after the change from band 16 to 8 at typical gave -0.538, -0.528, -0.287 and -0.033% at 40, 100, 200 and 400 ns, where the continuous run gave -0.519, -0.548, -0.334 and -0.120% (the last at 396 ns), so the two agree within 0.09 points. The start windows were not checked against a continuous run.

Starting the windows with `uic` from the written values, which skips the operating point, gave 1.911 GHz against 2.342 GHz at slow, because the devices' internal nodes start at zero, so it is not used. At slow each window's operating point goes through dynamic gmin stepping, about 3.5 of its 6 CPU seconds. The option noopiter saved 1.4 s of that at slow and cost 0.4 s at typical, so it is not used either.

## 4 Trial not taken

The measured timing went into the model in commits d2d0458 to 214f7b4 and was then reverted, so this version's model still takes the planning values of the preset, the ready delay and the band settling. With the ring's measured start in the model, the model bench found no lock for the cold start into mode 0 at typical (calibrated onto band 16 in place of 19), modes 0 and 1 at fast locked with vctrl outside its window, and at slow the bandwidth after trim rose to 2.71 to 3.10 MHz against the 3.1 MHz limit (signoff sim model at each corner, 2026-12-23, commit 214f7b4, model fitted to the schematic). The logic bench on the slow fit failed its two 6% drift cases (stale_codes and reenable_stale), because at slow band 0 lies only 2.8% above 3.2 GHz. The cause is the oscillator's tap chain, which starts with the ring (open item vco_tap_start), and the model's rows wait for its mend.
