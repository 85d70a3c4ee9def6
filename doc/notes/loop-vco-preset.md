# Fixed oscillator preset in the loop bench

## 1 Failure

The first loop bench held one preset band and lock-point guess for each corner. At typical the ring ran at 3.21 GHz with band 5 and vctrl 1.59 V in one run, and at 3.45 GHz at the same settings in a run 15 minutes later, after the ring stage had been revised. A fixed preset then starts the loop up to 8% off frequency or needs a vctrl outside the 0.5 V to vdda - 0.5 V window.

## 2 Cause

The preset was a number typed into the bench, while the oscillator it describes is still changing, and it will differ again at the slow and fast corners. The bench also read hoarlo_vco.spice afresh for every deck, so one run could mix two versions of the ring.

## 3 Fix

The bench now finds its own preset at the corner it is given, the way the calibration would. Open-loop probes at vmid step the band until the 3.2 GHz point lies nearest vmid, a secant search finds that point, and two probes 0.1 V apart across it give the local gain, from which the pump code is set for the design's Icp·Kvco/N. The top level and oscillator netlists are copied into the run folder once, so every deck of a run simulates the same circuit.
