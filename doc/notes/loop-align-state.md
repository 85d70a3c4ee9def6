# Reference alignment in the whole transistor loop

## 1 Failure

The first whole transistor run at typical (band 6, pump code 13, vctrl 1.363 V from the bench's own probes) did not lock. The first phase error after the detector was enabled was -2.54 ns instead of about zero. It grew to -4.4 ns within four reference cycles, one cycle slipped, and the loop was still settling at the end of the 1.2 µs run (-314 ps, spread 106 ps over the last 32 cycles, mean -384 ps).

## 2 Cause

The reference was aligned to the fb_clk phase of a probe in which the detector, pump and filter were bench aids. hoarlo_div58 has no reset, so the operating point chooses its starting state, and a different circuit around it can converge to a different state. The 2.5 ns offset is two div4_clk periods, which fits a counter that started two states apart. The step response then started from a 2.5 ns error, five times the intended step.

## 3 Fix

The alignment probe now uses exactly the main run's circuit, with the same sources at time zero, so both operating points are one and the same. The cost is one probe of the whole top level (about 3.5 CPU minutes) in place of a cheaper one.
