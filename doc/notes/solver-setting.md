# Solver setting of the transient benches

## 1 Failure

The div4 bench stopped with "timestep too small" at two corner crossings (fast and hot at low supply, and ss with res and cap bcs), in its first input point (1.0 GHz), with gear integration and with trap. The message named the buffer's input node vcop, the buffer tail xbuf.tdiv, nodes of the bias enable logic (xbias.en_n, xbias.run_b) or the bias core transistor xbias.xq1, depending on the setting. Trap had stopped the same bench at typical before the block benches were moved to gear (note Timestep too small in the div4 bench).

## 2 Cause

The stop is a NaN in one Newton iterate, not a step that is too coarse. At the fast and hot crossing with gear, ngspice's debug output reports "non-convergence, node xbias.en_n is nan" on every retry. A run of the same deck with invalid-operation traps enabled (gdb, 1.0 GHz point) stops twice in the kit's PSP model (psp103.osdi), taking the logarithm of -4.12 and of -6.20, both times in the output device xbias.xmo_div2 of hoarlo_bias, whose drain ib_div2 biases the HBT mirror of the second divider. Once an iterate is NaN, every node voltage is NaN, and ngspice retries each shorter step from that solution, so the step falls to 2.5e-23 s and the run stops. The node in the message is the first NaN node in ngspice's list, not the source.

Every stop came 20 to 85 ps after a zero crossing of the input sines (0.274 ns and 0.534 ns with the sines started at 90° and at 0°, 0.772, 0.834, 1.778 and 2.834 ns at other settings), where the buffer switches and the divider's bias line is kicked. A change of the stimulus or of one tolerance moves the time points, so it either dodges the iterate or meets it at a later crossing. The run with traps covered one deck and one setting. The other stops were not traced to a device.

## 3 Fix

The div4 bench now runs `.option method=trap reltol=1e-4 chgtol=1e-15`. With the tighter relative and charge tolerances no iterate left the model's range in any run of the bench. The setting was chosen by these runs, not derived from the mechanism, so another deck or corner can still meet such an iterate. Trap is kept because the oscillator's frequency accuracy at 50 steps a cycle needs it. No circuit and no stimulus was changed, and the bench's time-out was raised from 15 to 20 minutes.

The same setting was tried on the other block benches at typical and is not kept there, because it costs too much CPU time. The power bench (the whole top level) took 16.8 CPU minutes against 8.1 with gear, over half its 20-minute time-out, and div58 took 7.4 against 1.9. The bias, refrx, div58 and power benches therefore keep gear with ngspice's default tolerances, and the oscillator, duty, pump, spur and loop runs keep trap with the defaults. One setting for every transient bench is not found.

The bias bench was later moved to the same setting, because with gear 3 of its 30 mismatch samples stopped on a NaN of the same kind, in the core mirror device xmp3 of a starting copy (note Bias bench stops in mismatch samples). With it, all ten samples run at every corner, at 10.5, 10.4 and 11.3 CPU minutes at typical, slow and fast against 6.7, 7.5 and 6.9 with gear.

## 4 Verification

Each setting below was tried on the first point (1.0 GHz) of the failing deck at both crossings, copied out of its signoff run folder with the option line changed (schematic, 2026-12-21). Their results are listed in the following table.

| setting | fast and hot at low supply | ss with res and cap bcs |
|---|---|---|
| gear (previous setting) | stops at 0.274 ns | stops at 2.834 ns |
| trap | stops at 0.274 ns | stops at 0.834 ns |
| gear, itl4=100 | stops at 0.274 ns | stops at 2.834 ns |
| trap, itl4=100 | stops at 0.274 ns | stops at 0.834 ns |
| gear, reltol=1e-4 | stops at 1.778 ns | runs |
| trap, reltol=1e-4 | stops at 0.280 ns | stops at 0.285 ns |
| gear, chgtol=1e-15 | stops at 0.772 ns | runs |
| trap, chgtol=1e-15 | stops at 0.274 ns | stops at 0.790 ns |
| gear, trtol=1 | stops at 0.777 ns | stops at 0.283 ns |
| trap, trtol=1 | stops at 0.276 ns | stops at 0.791 ns |
| gear, vntol=1e-7 | stops at 0.274 ns | stops at 2.834 ns |
| gear, bypass=1 | stops at the initial time point | stops at the initial time point |
| trap, xmu=0.45 | stops at 0.274 ns | stops at 1.834 ns |
| gear, sines from 0° | runs | stops at 0.534 ns |
| trap, sines from 0° | stops at 0.534 ns | stops at 0.534 ns |
| gear, reltol=1e-4, chgtol=1e-15 | runs | runs |
| trap, reltol=1e-4, chgtol=1e-15 | runs | runs |

The whole benches were then run with `.option method=trap reltol=1e-4 chgtol=1e-15` by `signoff sim` (schematic, 2026-12-21), one at a time on a machine running seven to ten other simulations. The div4 runs are listed in the following table.

| corner | div4_toggle | div4_top (GHz) | stage currents at 3.2 GHz (mA) | div4_clk duty at 3.2 GHz (%) | CPU minutes |
|---|---|---|---|---|---|
| typical | 1 | 7.5 (end of sweep) | 1.0706, 1.0730 | 52.03 | 7.0 |
| slow | 1 | 5.80 | 0.7478, 0.7485 | 52.35 | 6.0 |
| fast | 1 | 8.93 (end of sweep) | 1.3497, 1.3524 | 52.40 | 7.3 |
| fast and hot at low supply | 1 | 7.5 (end of sweep) | 1.0043, 1.0054 | 52.46 | 8.0 |
| ss with res and cap bcs | 1 | 5.80 | 0.9691, 0.9703 | 51.91 | 5.9 |

At typical, the note Timestep too small in the div4 bench records 1.071 mA a stage and 52.0% with gear at typical and 1.350 mA and 52.4% at fast, and the sign-off figures give 7.5 and 8.93 GHz. At slow the sweep ends at 5.80 GHz as it did with gear, with the same output period of 3.957 input periods at 7.0 GHz. At ss with res and cap bcs it ends there as well, at 3.989 input periods. Both crossings had given no value with gear.

The other block benches at typical are listed in the following table. The gear runs of power, refrx and div58 were made alongside, under the same load, and the other gear figures come from earlier runs.

| bench | figures with trap, reltol=1e-4, chgtol=1e-15 | with gear | CPU minutes, trap and tolerances | CPU minutes, gear |
|---|---|---|---|---|
| bias | vbg 1.2018 V, ib_mean 49.927 µA, ready_vdda 2.1955 V | 1.2018 V, 49.927 µA, 2.1957 V | 2.2 | 1.3 |
| power | 37.56 mW | 37.56 mW | 16.8 | 8.1 |
| div58 | every ratio and duty, runt_ok 1, fb_min_pulse 2.475 ns, prescaler_ok 1, iddd 173.95 µA | the same, iddd 175.89 µA | 7.4 | 1.9 |
| refrx | refrx_quiet 0, duty 46.70 to 50.10%, delays 0.72, 0.32, 0.48 and 0.27 ns | 0, 46.64 to 50.10%, 0.70, 0.32, 0.47 and 0.26 ns | 4.0 | 2.5 |
