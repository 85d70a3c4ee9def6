# Operating point failed with the bias block in the vco bench

## 1 Failure

After the rppd stand-ins were replaced by hoarlo_bias, 24 of the 91 transient runs of the vco bench at typical failed their operating point ("Transient op failed, timestep too small"), and the bench took 9 minutes.

## 2 Cause

The ring was started by an .ic on one ring node pair. The forced differential voltage, together with the start-up loop of the bias block, left gmin and source stepping without a solution in some runs.

## 3 Fix

The .ic is gone. A 200 µA current pulse of 50 ps into one ring node at 10 ps kicks the ring instead, and every operating point now converges by gmin stepping alone.
