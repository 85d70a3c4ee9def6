# Bias start-up overdrive

## 1 Failure

The first cut of hoarlo_bias started at 25 °C, but at 0 °C the transient stopped with "Timestep too small" in the npn13G2 load of an output, 90 ns after pll_en rose.

## 2 Cause

The start-up device (hv NMOS, w = 1 µm, l = 1 µm) saw about 2 V of gate drive and pushed some 100 µA into the core, against a 5 µA design point. The core, the reference and the output mirrors overshot hard (vbg reached 1.74 V at 25 °C), and the self-heating load transistor then failed to converge.

## 3 Fix

The start-up device is now w = 0.5 µm, l = 10 µm and injects a few µA. The core starts at 0, 25, 50, 75 and 105 °C in a probe run at the typical process, and the overshoot of vbg is gone.
