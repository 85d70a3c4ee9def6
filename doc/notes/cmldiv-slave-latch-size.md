# Slave latch of hoarlo_cmldiv2 and its loads

## 1 Failure

The slave latch was not the smaller latch of the cell. It used the same Nx=1 devices as the master at 0.33 mA against the master's 0.38 mA, so its output transition was slower than it needed to be, and by the budget's C_Q / I0² about 30% more jitter power came from it than at the master's current. The top-level wires on the divider outputs (cwd2p, cwd2n, cwd4p and cwd4n, 8 fF each) were missing from the load list and from the noise bench, and the noise bench loaded the stage with a second divider only, so the level shifter's input load and noise were never simulated.

## 2 Fix

Nx=1 is the smallest npn13G2 of the kit (its model is valid for Nx from 1 to 10), so the slave's switching devices cannot shrink further. The slave tail now runs 0.42 mA (emitter rsil 28 µm) against the master's 0.38 mA, and the slave load resistors are shortened from 75 µm to 60 µm of rsil for the same 0.35 V swing. Their end capacitance falls from 3.6 fF to 2.9 fF, and t_d = R_Q C_Q / 2 falls with R_Q. The cell's load list now holds the top-level wire.

benches/div_noise.sp now loads the stage under test with its 8 fF wires and with hoarlo_lvlshift, and takes its noise output at the level shifter's comparator inputs (sp, sn), after the followers, the rppd level shift and the bias mirror. The budget therefore holds the level shifter's noise and input load. Both stages are booked with the noise of this stage.

## 3 Solver stop with the new sizes

With the new slave, the committed div4 deck (gear integration, sparse solver) stops at slow in its first point (1.0 GHz) with "timestep too small" at xbias.tail, 0.834 ns in. With the new slave and the earlier level shifter it stops at 28.8 ns at xbuf.tdiv. The earlier slave runs with either level shifter. The same deck with `.option method=trap reltol=1e-4 chgtol=1e-15` runs through the 1.0 GHz point with the new cells (60 s). These are single-point copies of the bench (slow, 2026-12-21, schematic). No node of hoarlo_bias or hoarlo_vcobuf moves at the stop, so it is taken as the solver hazard of the note *Timestep too small in the div4 bench*, and the circuit was not changed for it. The figures of the div4 bench with the new cells come from runs with that option line, listed in the design note *CML divide-by-4 and level shifter*, section 6.
