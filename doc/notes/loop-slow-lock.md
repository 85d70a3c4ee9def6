# Lock of the loop bench at slow

## 1 Failure

With the bias block's start values the settling probe at slow failed its operating point, and ngspice's transient fallback left vctrl at 0.542 V against its preset of 1.1555 V (Operating point of the loop decks at fast, section 9). Once the settling decks solved their own start point, from the bias block's start values and then from none, the settling run at slow converged and ran, but the bench gave no verdict on it: the mean of its last 16 cycles lay 5.7 ps from the mean of the 16 before, against a limit of 5 ps (signoff sim loop, slow, 2026-12-21, schematic, 1.2 µs run).

The short run at slow then failed in its own probes. The whole loop's start point converged at the lock point (1.1555 V) from the bias block's start values, and the first probe from the solved values converged by dynamic gmin stepping at 3.20136 GHz. The second probe, at 1.1531 V, failed every stepping method and the transient fallback from the same solved values (copy of the bench's functions with the fitted slow preset, 2026-12-21, schematic).

## 2 Cause

The settling run was too short for the slow corner. The phase error after the 0.5 ns step overshoots to about +88 ps and then decays in the tail that the filter's zero leaves, with a fitted time constant of about 270 ns at slow and 235 ns at typical after the first 500 ns. A settling run of 2.4 µs at slow (copy of the bench's functions with the fitted slow preset, 2026-12-21, schematic), judged by the bench's own rules on its record cut at several lengths, gives the figures in the following table.

| run length | drift | spread | static phase |
|---|---|---|---|
| 1.2 µs | -5.7 ps, no verdict | | |
| 1.4 µs | -1.91 ps | 3.77 ps | 5.35 ps |
| 1.5 µs | -3.26 ps | 3.74 ps | 3.67 ps |
| 1.6 µs | -2.40 ps | 4.80 ps | 2.05 ps |
| 1.8 µs | -0.51 ps | 2.07 ps | 0.33 ps |
| 2.4 µs | 0.23 ps | 1.76 ps | -1.04 ps |

The drift does not fall steadily with length, because cycle-to-cycle wander of 1 to 2 ps adds to the 16-cycle means. At typical the 1.2 µs run gave -4.14 ps, within the limit by less than 1 ps.

For the probes, start values solved at one vctrl are not a safe start 2.4 mV away at slow. Single copies of the failing probe's deck with only its operating point showed that the same deck from the bias block's start values converged by dynamic gmin stepping (23 s), and failed with no start values. At typical the reverse was seen, where the bias block's start values failed at 1.3448 V and the solved values served (Operating point of the loop decks at fast, sections 7 and 8). The cause inside the bias core was not isolated.

## 3 Fix

The circuits are unchanged. The settling run and the whole run now end at 1.6 µs in place of 1.2 µs, which holds the slow drift at about half its limit.

A probe whose operating point fails, or does not hold vctrl at its .ic value, is run again from the bias block's start values and then from none, in that order, leaving out the guess it already used. The run that follows takes the start values of its last probe, so that it solves the same operating point and the same divide-by-M state. Any other probe failure stops the bench as before, and so does a probe for which no guess converges. The failed runs count in the bench's CPU time. Tests in tests/test_loop_start.py cover the order of the guesses, the start values handed to the run, and the tell between an operating-point failure and any other failure of ngspice, with log cases from these runs in tests/cases/loop.

## 4 Results

The loop bench was run with these changes by signoff sim at each corner on the schematic, on 2026-12-21, one corner a core on a machine of eight cores at a load of 4 to 6. The typical run was made from an export of commit c2c71db with the changed bench, because the bias block in the working tree was being changed during the run. The fast run was made with the 1.6 µs settling run before the probe fallback was added; none of its probes failed, so the fallback would not have acted. The figures are given in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| settling_static_phase_ps | -9.22 | 1.86 | -14.84 |
| settling_spread_ps | 2.68 | 4.64 | 0.92 |
| settling_drift_ps | -1.35 | -1.99 | -0.28 |
| settling_settle_ns | 632.5 | 642.5 | 572.5 |
| settling_start_error_ps | -15.91 | -14.86 | -19.35 |
| short_start_error_ps | -0.39 | 0.22 | 0.10 |
| short_count_min, short_count_max | 32, 32 | 32, 32 | 32, 32 |
| short_first_error_ps, short_last_error_ps | -506.5, -134.1 | -507.0, -157.3 | -510.6, -140.1 |
| short_c1top_mv | -3.78 | -2.31 | -6.30 |
| short_correction_ok | 1 | 1 | 1 |

At slow the settling start point failed from the bias block's start values (39 s) and converged without any. The second whole-loop probe failed from the solved values (141 s) and converged from the bias block's start values, and the short run started from those.

The CPU minutes printed by the bench are given in the following table. The short run cost 47 to 54 ms a step in these runs, against 32.5 ms in the 1.2 µs typical run made earlier on a lighter load (23.3 CPU minutes in all).

| part | typical | slow | fast |
|---|---|---|---|
| fit | 0.99 | 1.48 | 1.78 |
| settling | 12.73 | 11.92 | 11.53 |
| short run | 22.26 | 22.30 | 18.28 |
| total | 35.98 | 35.70 | 31.59 |

The longer settling run adds about 7,900 steps (24,323 to 32,293 at typical, 23,412 to 31,127 at slow), which is about 2.7 CPU minutes a corner at 20 ms a step and twice that under full load. The failed tries at slow cost another 3 minutes. The whole run gains 0.4 µs of transistor loop in the same way.
