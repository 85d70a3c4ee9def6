# Missing-reference guard: vctrl excursion

## 1 Failure

When the reference stops for 2 µs, the guard bench gives a vctrl excursion of 332 mV from its locked value (typical, schematic, pump code 25). About 30 mV was expected from Icp·Tref/Ctot.

## 2 Cause

The guard acts on the second fb_clk edge without a reference edge, so dn stays on for one whole reference period (11.6 ns until the pump current is below 1 µA). A pulse that short puts nearly all its charge on C2 first, because R·C2·C1/Ctot is about 26 ns, so vctrl dips by roughly Icp·R·(1 - exp(-Tref/26 ns)) before C1 takes the charge. The Icp·Tref/Ctot estimate holds for C1 alone. When the reference returned, vctrl stood 54 mV below its locked value.

## 3 Fix

None is applied, because the guard rule (an fb_clk edge that finds dn still set) is the reviewed one. The bench prints the change at the end of the gap (guard_vctrl_settled_mv) beside the peak. A smaller excursion would need the guard to act once dn has been held for a few nanoseconds, which changes the rule and needs its own review.
