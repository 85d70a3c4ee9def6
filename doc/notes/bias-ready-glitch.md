# Spurious ready pulse during a vdda ramp

## 1 Failure

In the bias bench with vddd and pll_en up first and vdda ramping over 1 µs, ready rose for about 10 ns at vdda = 1.97 V, below the 2.2 V threshold, before rising for good at 2.32 V.

## 2 Cause

The vdda monitor compares a divided vdda with vbg. While the core starts, vbg is still climbing and briefly lies below the divided vdda, so the comparator reports a good supply.

## 3 Fix

The good-supply signal must now hold for about 0.25 µs before ready rises. A 5 µA mirror of the core current charges a 1 pF cap_cmim that is cleared at once when the signal drops, so ready still falls within a few nanoseconds. The ramp now gives one clean ready edge at every corner.
