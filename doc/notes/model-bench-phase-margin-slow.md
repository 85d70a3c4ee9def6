# Phase margin after trim at the slow corner

## 1 Failure

The first runs of the model bench gave a phase margin of 55.67, 55.30, 54.96 and 54.51 deg in modes 0 to 3 at slow, against at least 55 deg (bench model, slow, schematic, 2026-12-21). The slow runs of this note up to section 3 had a trial core of unit HBT arrays in hoarlo_bias, which is not part of this version. The bandwidth was 2.62 to 2.98 MHz, inside 1.9 to 3.1 MHz.

## 2 Cause

Part of the miss was the bench's own. The vmid point of each whole band came from the vmid decks, whose step limit differs from that of the band's other points, and its integration error differed from theirs by about 0.15%. The fitted curve bent at vmid, and Kvco at the lock point of mode 3 came out at 617.6 MHz/V. With the vmid point taken in the same series as the others it is 578.3 MHz/V, and the margin is 55.58, 55.34, 55.58 and 55.09 deg (bench model, slow, schematic).

The rest is the design's, and it leaves 0.09 deg. The filter seen from vctrl has C2 = 3.28 pF at slow (2.78 pF at typical), because the varactors and the wire add to the drawn capacitor, so 1 + C1/C2 is 11.3 and no crossover gives more than 56.9 deg. The crossover, 1.61 to 1.71 MHz, lies above its best place at 1.2 MHz, because the loop gain after trim is above the design's 100 uA at 250 MHz/V and N = 28. The terms of the loop gain in mode 3 at slow are listed in the following table.

| term | value the trim assumes | slow, mode 3 | ratio |
|---|---|---|---|
| Kvco at the lock point (1.141 V) against the secant from 0.90 to 1.60 V | 516.6 MHz/V | 578.3 MHz/V | 1.119 |
| pump current a code (code 14) | 4.00 uA | 3.69 uA | 0.921 |
| code against round-off (781 x 8 / 452 = 13.82) | 13.82 | 14 | 1.013 |
| loop gain Icp Kvco / N | 893 A Hz/V | 932 A Hz/V | 1.044 |

## 3 Fix

The reset value of the logic's trim constant (register 6) is now 700 in place of 781. From the loop equations with each corner's measured pump currents and fitted gains, a trim constant of 700 in place of the reset value 781 gives the figures in the following table. Each corner's codes are those of round(700 M / dcount) with the dcount of its model run.

| corner | bandwidth, Ktrim 781 | margin, Ktrim 781 | bandwidth, Ktrim 700 | margin, Ktrim 700 |
|---|---|---|---|---|
| typical | 2.62 to 2.78 MHz | 57.6 to 57.8 deg | 2.31 to 2.43 MHz | 57.8 to 57.9 deg |
| slow | 2.65 to 2.81 MHz | 55.1 to 55.6 deg | 2.34 to 2.49 MHz | 56.0 to 56.4 deg |
| fast | 2.70 to 2.84 MHz | 57.2 to 57.3 deg | 2.46 to 2.53 MHz | 57.0 to 57.1 deg |

Before the change, model runs with register 6 written to 700 chose exactly these codes, 20, 17, 14 and 13 at typical, 20, 16, 14 and 12 at slow and 23, 19, 17 and 15 at fast, with the same cold-start times and no assertion failure (a copy of the run testbench that writes register 6, not a project file). The margin stays thin at slow, so a flatter Kvco (note on the oscillator gain at the corners) and less varactor load on vctrl remain the lasting fixes.

With the new reset value the model bench gave 2.32 to 2.44 MHz and 57.85 to 57.86 deg at typical and 2.46 to 2.54 MHz and 56.96 to 57.06 deg at fast (bench model, 2026-12-21, model fitted to the schematic). The slow corner's figures are given in the README with the run that made them.
