# Duty bench samples without an operating point on the diode taps

## 1 Failure

With the varactor taps on two HBT diodes (note Varactor taps that follow the die temperature), samples 8 and 10 of the duty bench at slow stopped before their transient with "Transient op failed, timestep too small", after dynamic gmin stepping, true gmin stepping and source stepping had all failed (`signoff sim signoff/hoarlo.toml duty --corner slow -j 1`, 2026-12-22, schematic). The row output_duty is therefore not measured at slow. The other eight samples gave duty_pct from 48.11% to 51.93% at 3.229 to 3.272 GHz. At typical and fast all ten samples ran and gave 48.48% to 51.48% and 48.63% to 51.29% (same bench, typical and fast, 2026-12-22, schematic).

## 2 Cause

The failure follows the mismatch draw rather than the diodes. The kit draws one mismatch per npn13G2 instance in netlist order, so the two new instances also change the draws of every instance after them, and sample 8 is no longer the circuit it was. The deck of sample 8, run again with the flat ladder in place of the diodes, found its operating point by true gmin stepping and gave duty_pct 50.37% at 3.319 GHz (copy of the sample deck, slow, 2026-12-22, schematic, not kept). Start values on the tap chain (vt0 to vt3, the two diode nodes, ntp, ntpf, ntc and tailg) did not help: with values near the typical solution the first two band runs converged and the third failed, and with the exact values at slow and 105 °C the first run failed. A 1 Mohm rhigh across the diodes, tried as a path past them, let all ten samples run at slow (48.56% to 50.33%) and at fast (49.03% to 50.04%), but sample 7 at typical then failed in the same way (bench duty at each corner, 2026-12-22, schematic, netlist with the shunt, not kept). This is the same draw-dependent failure as in notes Operating point of duty seed 11 at slow and Duty bench sample without an operating point.

## 3 Fix

Not made in this version. The shunt is not kept, because it moved the failure to another sample. The device where the stepping methods stop in a failing draw has not been traced, and a start value for it, or a solver setting of the duty bench, is the next step.
