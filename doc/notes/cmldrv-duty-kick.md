# Duty bench start-up

## 1 Failure

The first duty bench started the ring with `.ic` on one ring node pair (first on xvco.n1p and xvco.n1n, then on outp and outn, 0.2 to 0.4 V apart). At typical the operating point then failed with "Transient op failed, timestep too small", and every node came out as NaN. Without the `.ic` the operating point converged.

## 2 Cause

The log showed "The temperature limiting function received NaN" before gmin stepping began. The self-heating node of an npn13G2 model went to NaN while the forced nodes were being solved, and neither gmin nor source stepping recovered from it. The exact device was not traced.

## 3 Fix

The bench now kicks the ring with a 100 ps, 200 µA current pulse into outp at 10 ps. The operating point is the ring's own balanced one, and the ring starts from the kick at every corner that was run.
