# Oscillator gain not flat at the slow and fast corners

## 1 Failure

The trim budget expects the local Kvco within vmid ± 0.3 V to stay within 8% of the secant over vmid ± 0.35 V. The vco bench meets this at typical for bands 0 and 16 and misses it by 1% for band 31, but at the slow and fast corners the worst 0.1 V slope differs from the secant by 17 to 20% (bands 0, 16 and 31). Before the bench took its bias from hoarlo_bias, the slow corner showed -35%.

## 2 Cause

Each varactor segment has a C(V) step about 0.4 V wide, and the four segments are spaced 0.25 V apart by gate taps at fixed fractions of vdda. The top tap is vdda itself, so the comb cannot reach higher. At the slow corner vdda is 5% lower and the comb moves down by about 0.1 V, so its top segment sits near 1.5 V and the slope falls away at the upper end of the window. At the fast corner the comb moves up and the slope falls at the lower end. The hv NMOS threshold moves the comb as well.

## 3 Fix

Not fixed in this first cut. Two changes are proposed: derive the gate taps from the temperature-flat reference through a small amplifier, so that the comb no longer follows vdda, and add a fifth segment below the present four, so that the flat span is wider than vmid ± 0.35 V at every corner.
