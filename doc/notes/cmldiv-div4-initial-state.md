# Initial state of the div4 bench latches

## 1 Failure

The div4 bench was shortened to 6 settling and 24 counted input periods a point, so both hoarlo_cmldiv2 stages must start from a defined state. With `.ic` on the master outputs of both stages (master_qp at vdda, master_qn 0.35 V below), the transient operating point failed at every point at typical (gmin and source stepping failed, then "timestep too small" at the initial time point, naming xbuf.xq1). The plain operating point of the same netlist without `.ic` converged.

## 2 Cause

An initial condition on the latches conflicts with the operating point of hoarlo_bias and the buffer in the solver's path. The vco bench met the same hazard on the ring.

## 3 Fix

The `.ic` lines were removed. A 100 µA current pulse of 100 ps into master_qp of each stage, starting at 10 ps, sets each master's state in the first clock period, as the vco and power benches do for the ring and the dividers. The input sine starts at its peak, so the clock is at a rail when the latches leave their balanced operating point. The first point (1.0 GHz, typical, schematic, 2026-12-20) gave a period of 4.00001 input periods over its 6 counted output periods.
