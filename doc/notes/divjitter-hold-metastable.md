# Hold point of the divider noise bench

## 1 Failure

At the slow corner the hold point of benches/div_noise.sp came out at vd = -2.5 µV instead of near ±0.34 V, so the latch sat on its metastable state. The budget stopped with "hold point sits at vd = -2.517e-06 V ... so the latch was not holding". Typical and fast held their state.

## 2 Cause

At 105 °C the first Newton pass fails (the log shows "The temperature limiting function received NaN" from the self-heating HBT model), and ngspice falls back to gmin stepping, which drops any .nodeset. A symmetric latch then follows the symmetric branch to its metastable point. An .ic in place of the .nodeset landed on a stored state in a short deck but not in the full one. A fixed 2 µA nudge into q worked until the deck gained its kick sources, and then the slow hold point came out at -0.87 mV.

## 3 Fix

The hold point is solved first, with a DC nudge into q. Nudges of ±2, ±5, ±10 and ±20 µA are tried in turn until |vd| exceeds 0.15 V, and the nudge is zero for the track points. Either stored state serves, because the lumped noise density holds both outputs. The budget still rejects a hold point whose |vd| is more than 20% off the swing, so a bench that runs out of nudges fails.
