# Band overlap of the first PMOS varactor ring

## 1 Failure

The first ring with hv PMOS varactors (segments of 4.5 µm, top segment 1.5 times, 130 fF fixed cmim, 5 fF and 7 fF well estimates) kept every vco row at typical but with little margin. The figures of the two versions are listed in the following table (bench vco, typical, 2026-12-21, schematic).

| figure | first PMOS ring | present ring |
|---|---|---|
| fmin_ghz | 1.4632 | 1.4864 |
| fmax_ghz | 4.0535 | 4.3852 |
| least overlap_pct | 3.26 | 4.37 |
| kvco_b00, kvco_b16, kvco_b31 (MHz/V) | 576, 179, 89 | 757, 220, 108 |
| kvco_dev_b00_pct, b16, b31 | 3.18, -6.73, -8.95 | 5.89, -3.73, -4.61 |

Scaled by the slow corner's ratios of the NMOS ring, the first version would have left about 3.26 GHz at the top of band 0 and an overlap near 2.6% at slow, both under their limits.

## 2 Cause

A PMOS segment swings from about 17 fF to 8.3 fF across its step where the NMOS swung from 17.8 fF to 7.0 fF, and its well adds a fixed capacitance behind the coupling cmim. Each ring node therefore carried about 20 fF more at the top of the window and about 18% less varactor swing, so the top band came down by 10% and every band's range shrank against the unchanged band step.

## 3 Fix

The segments are 5.2 µm wide with 98 fF coupling cmims, the top segment is 1.7 times that, and the fixed cmim on each ring node is 100 fF instead of 130 fF. The larger top segment also lifts the slope near vmid + 0.3 V, which had fallen to -8.95% on band 31.
