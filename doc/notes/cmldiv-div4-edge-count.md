# Edge count test in the div4 bench

## 1 Failure

The first run of benches/div4.sp failed every other frequency point although each showed 16 rising edges and a period of 4.000 input periods.

## 2 Cause

The edge count is formed as a mean times a length, so it is a floating-point number that is not exactly 16. The test compared it for equality.

## 3 Fix

The count must lie within 0.5 of 16.
