# Pump current by code in the model bench

## 1 Failure

The model bench needs the static up and dn current of hoarlo_cp at several codes. A dc sweep of the code, with the six code bits as functions of one swept source, fell back to dynamic gmin stepping at every point and took 6 CPU minutes for 39 points of one side (typical, schematic). An operating point for each code, started from the solved point at another code, still needed gmin stepping wherever a bit turned on, and at slow at every code. At slow the up current of code 8 came out of ngspice's transient op fallback at 28.47 uA, where a transient that held code 8 for 300 ns settled at 29.93 uA (bench model, slow, schematic).

## 2 Cause

Every code bit reaches the pump through a latching level shifter (shift), so Newton's method from another code's solution has to flip a latch. A bit that turns on also charges the gates of its units from vbn, and its current settles over about 100 ns, which a transient of 10 ns a code did not wait for. At code 1 the dn current settles more slowly still, by 0.7% over the last 20 ns of 300 ns at fast.

## 3 Fix

Each side of the pump runs one transient from one operating point, with the code stepped from the highest to the lowest. Every code is held for 300 ns and the lowest for 1.2 us, and the current is the mean of the last 20 ns. A code whose mean moves by more than 0.2% plus 20 nA from the 20 ns before fails the bench. At slow these currents agree with the operating points within 0.2% at codes 14 to 32, and the step of 2.5 ns in place of 1 ns moved them by less than 0.1% at fast. The circuit is unchanged.
