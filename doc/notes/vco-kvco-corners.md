# Oscillator gain not flat at the slow and fast corners

## 1 Failure

The trim budget expects the local Kvco within vmid ± 0.3 V to stay within 8% of the secant over vmid ± 0.35 V. The vco bench meets this at typical for bands 0 and 16 and misses it by 1% for band 31, but at the slow and fast corners the worst 0.1 V slope differs from the secant by 17 to 20% (bands 0, 16 and 31). Before the bench took its bias from hoarlo_bias, the slow corner showed -35%.

## 2 Cause

Each varactor segment has a C(V) step about 0.4 V wide, and the four segments are spaced 0.25 V apart by gate taps at fixed fractions of vdda. The top tap is vdda itself, so the comb cannot reach higher. At the slow corner vdda is 5% lower and the comb moves down by about 0.1 V, so its top segment sits near 1.5 V and the slope falls away at the upper end of the window. At the fast corner the comb moves up and the slope falls at the lower end. The hv NMOS threshold moves the comb as well.

## 3 Fix

The taps come from the temperature-flat reference and no longer follow vdda, and the varactors are hv PMOS segments whose comb reaches the top of the window from a 2.2 V tap (notes Varactor taps above the headroom of a flat reference and Band overlap of the first PMOS varactor ring). The results of the vco bench on the ring as built are listed in the following table (bench vco at each corner, 2026-12-21, schematic), with Kvco at the 3.2 GHz point from bench push at the same corner.

| figure | typical | slow | fast |
|---|---|---|---|
| kvco_b00 (MHz/V), deviation | 757, +5.89% | 545, +4.04% | 1011, -9.02% |
| kvco_b16 (MHz/V), deviation | 220, -3.73% | 163, -13.47% | 298, +6.79% |
| kvco_b31 (MHz/V), deviation | 108, -4.61% | 92, -32.01% | 146, +8.38% |
| Kvco at the 3.2 GHz point (MHz/V) | 486 (band 5) | 493 (band 1) | 452 (band 10) |

Typical meets 8% on every band. Fast misses by 1.0 point on band 0 and 0.4 point on band 31. Slow misses on bands 16 and 31, but not as a tilt of the comb. On band 31 the 0.1 V slopes from 0.95 V up are 8.15, 8.43, 8.28, 10.10, 5.37 and 7.67 MHz, so one point (1.35 V) sits 0.19% above the line of its neighbours and gives both the +28% and the -32%, and band 16 shows a smaller step of the same kind at 1.45 V. A comb that moved would tilt several slopes together. The cause of the single points was not found and those points were not run again, so the slow figures stand as measured and the miss stays open.

The fixed-tap runs of the first note put the comb within 7.4% at slow and 4.5% at fast at band 2 and 3, so the remaining misses may come from the taps' spread over the corners (the top tap is 2.12 V at slow and 2.25 V at fast in operating points at 2.5 V, against 2.20 V at typical) or from the bench's early window, as well as from the comb itself.
