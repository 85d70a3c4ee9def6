# Input offset of the output driver

## 1 Failure

The input offset of hoarlo_cmldrv was expected near 1 mV rms, from followers and predriver pairs of two emitters each. The mismatch run of the driver bench at typical (10 samples, schematic) gave offset_mv from -8.2 to 3.5 with a standard deviation of 4.2 mV.

## 2 Cause

The kit's mismatch model of npn13G2 scales the area of each instance by a factor drawn with a standard deviation of 10%, whatever its Nx. Each transistor therefore carries a Vbe error of about 2.5 mV rms, so a pair has about 3.5 mV rms, and a larger Nx does not reduce it. Only separate instances in parallel average their errors.

## 3 Fix

None in the driver. The same run shows a duty spread of 0.24% rms from the driver at 3.2 GHz, against the 5% allowed either side of 50%, so the offset is kept. The ring and the clock buffer have the same behaviour, and their pairs set most of the duty spread of the duty bench.
