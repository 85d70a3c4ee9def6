# Late edge after the reference stops

## 1 Failure

At the slow corner, with the reference stopped at a rising zero crossing and 13 mV of 3.2 GHz at the pad, ref_clk gave one edge 7.4 ns after the stop (stopped_edges = 1, schematic). The same case gave none at fast.

## 2 Cause

The bias of the input node follows the averaged output while the reference runs, so its offset is near zero at the stop and builds up with a time constant of about 9 ns. A reference that stops near mid-swing left the input within 20 mV of the threshold for several nanoseconds, and the coupled signal tipped it over.

## 3 Fix

A 30 fF cap_cmim from the in-phase output to the input node kicks the input by about 65 mV away from the threshold on every edge. The kick decays as the resistive offset builds up, so the offset holds from the edge onward. The slow corner now gives no edge after the stop. The delay at 0.3 Vpp grew from 0.41 to 0.94 ns at slow, and duty is unchanged within 1%.
