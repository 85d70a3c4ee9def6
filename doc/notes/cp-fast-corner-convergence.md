# Operating point of the cp bench at the fast corner

## 1 Failure

At the fast corner the cp bench lost most of its figures. The first operating point and the window sweeps ended with "Timestep too small, trouble with node vbg" after gmin stepping, source stepping and the transient operating point had all failed.

## 2 Cause

The second pump of the bench drives hoarlo_lpf for the preset test, and while that pump is idle both filter plates float. Only vctrl was held (by 1 GΩ), so c1top reached DC ground only through the zero resistor. During gmin stepping the filter and ladder rppd models reported voltages beyond their vmax and the solution failed. With both plates held by 10 MΩ, the same operating point converges at typical, slow and fast with hoarlo_bias in place of the bias aids. The pump alone never needed a nodeset.

## 3 Fix

The bench holds vctrl and c1top of the filter each with 10 MΩ, and the nodeset was removed. The hold changes the preset test by less than the 1% settling band, because the preset buffer drives 400 µA.
