# Stop flag of the div4 sweep

## 1 Failure

The div4 sweep is meant to stop at the first input that fails. In the first runs of the shortened bench at typical, a point failed ("timestep too small", 0 rising edges) and the sweep went on to the next input.

## 2 Cause

The pass flag was made with let after the transient, so it lived in that run's plot. The test on it came after destroy had removed the plot, so the flag no longer existed and the test was never true. The vco bench met the same behaviour of ngspice plots.

## 3 Fix

The flag is tested before destroy, and every result that must outlive a run is made before the first analysis and assigned as const.NAME.
