# Reference termination AC ground

## 1 Failure

In the first run of the receiver bench at typical, a source set for 0.3 Vpp at the pad gave 0.44 Vpp, and the residual-reference case counted one ref_clk edge 2.4 ns after the reference stopped (stopped_edges = 1, schematic).

## 2 Cause

The 50 Ω termination returns to the mid-supply node vt, which was held by 20 pF in total. That is 80 Ω at 100 MHz, so the termination was far from 50 Ω and the pad lagged the source by about a quarter period. The edge after the stop was the last real crossing of the pad, which the count window caught because it opened only 2 ns after the stop at the source.

## 3 Fix

vt now has 25 pF to each rail (32 Ω at 100 MHz, 3 Ω at 1 GHz). The bench sets each source so that the pad sees 0.3 or 1.0 Vpp including overshoot, prints the pad swing, and starts the stopped-edge count half a reference period after the stop. The termination is still reactive at 100 MHz, and a host on a long line will see a reflection. A larger AC ground or a low-impedance vt buffer would remove it.
