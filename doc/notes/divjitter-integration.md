# Numerical integration of the stage jitter

## 1 Failure

The first cut of the budget missed two of its own known answers. The sinc² integral was 1.4e-4 high against the closed form with the sine integral, and the ratio of track-only to hold-only noise came out at 2.44 against the exact 2.375.

## 2 Cause

The trapezoidal rule on 40 points a sinc lobe left an error of 1.4e-4. The hold and track noise steps at τ = 0, and one trapezoid straddled that step, so half an interval of track noise was booked to the hold side.

## 3 Fix

Both integrals use Simpson's rule, which leaves 2e-7 on the sinc² integral. The hold interval (-2 t_d to 0) and the track interval (0 to t_d) are integrated apart.
