# Ten transistor cycles that did not start in lock

## 1 Failure

In the loop bench at typical (two runs in place of the whole loop), the ten reference cycles on transistors began with a phase error of -1113 ps in the first cycle, where the probe runs had aligned the reference to fb_clk. After the 0.5 ns step the error went from -166 ps to +601 ps and back to +525 ps, and the correction check failed because the run was never in lock. At the fast corner the same bench started at +1.3 ps and passed. The settling run at typical locked (static phase -81.6 ps, spread 4.4 ps).

## 2 Cause

The reference receiver is AC coupled, and its delay depends on the edges before. With the host clock resting low from time zero, the first falling host edge reached ref_clk 1558 ps late and the later ones 307 to 372 ps late. The probe measured the delay of a later edge, but the run placed its grid so that the aligned edge was its own first host pulse, which therefore arrived about 1.2 ns later than planned. The detector was also enabled half a period before the planned reference edge, which put the enable 0.35 ns before an fb_clk edge and started an 11 ns dn pulse (-1114 ps measured against -1113 ps reported). The state of the divide-by-M counter was not the cause, because probe and run share one operating point.

## 3 Fix

Probe and run now drive the host clock from time zero with the same edge history, and the run's grid is the probe's grid delayed. With the detector held in reset, the host clock reaches only the receiver and the detector's flip-flops, so a grid delayed by a given time delays every ref_clk edge by exactly that time and leaves fb_clk unchanged. The run therefore aligns a ref_clk edge that the probe itself measured: the first fb_clk edge after 8 ns is paired with the ref_clk edge before it. The detector is enabled midway through the clear time between the previous cycle's fb_clk and ref_clk edges and the aligned pair.

The host clock also rests at mid-swing until its first edge, as a host driver idling at its common mode does. The coupling capacitor then starts with its running charge. In a receiver-only deck at typical (schematic, 2026-12-20) the delay of the first ten edges ran from 267 to 280 ps with a mid-swing start, and from 1936 ps down to 282 ps with a start from low. In a 26 ns probe of the loop at typical the first three delays were 256, 260 and 269 ps.

The largest phase error before the step is printed as short_start_error_ps, and a run whose start error exceeds 25 ps fails the bench. The results of the present bench are given in Run time of the loop bench, section 4.
