# Rise time measure in the driver bench

## 1 Failure

The first run of the driver bench printed rise_ps = -286 at 3.2 GHz and -473 at 2.0 GHz.

## 2 Cause

Both the 20% and the 80% searches started at a rising zero crossing of the differential output. The 20% level lies below zero and had already been passed, so the trigger found the next cycle's crossing while the target found the present one.

## 3 Fix

Both searches now start at the falling zero crossing before the measured edge, so they find the same rising edge.
