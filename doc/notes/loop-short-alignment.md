# Ten transistor cycles that did not start in lock

## 1 Failure

In the loop bench at typical (two runs in place of the whole loop), the ten reference cycles on transistors began with a phase error of -1113 ps in the first cycle, where the probe runs had aligned the reference to fb_clk. After the 0.5 ns step the error went from -166 ps to +601 ps and back to +525 ps, and the correction check failed because the run was never in lock. At the fast corner the same bench started at +1.3 ps and passed. The settling run at typical locked (static phase -81.6 ps, spread 4.4 ps).

## 2 Cause

Not isolated. At typical the alignment took two probes, because the first was 0.05% off frequency, and the run used the second probe's fb_clk phase. The divide-by-M counter has no reset, so its state after the operating point can differ between decks that differ only in their sources. A 1.1 ns error is close to one div4_clk period (1.25 ns), which fits a different counter state.

## 3 Fix

Open. The run must find its alignment from its own operating point, for example by holding the detector in reset for the first cycles of the same deck and placing the reference from the fb_clk edges that the run itself makes, or by giving hoarlo_div58 a defined start state. The row lock_typical stays on the open list until then.
