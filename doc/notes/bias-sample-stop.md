# Bias bench stops in mismatch samples

## 1 Failure

With 10 mismatch samples at each corner, the bias bench on the present circuit stops with "Timestep too small" in three of the 30 samples (`signoff sim signoff/hoarlo.toml bias --corner CORNER --samples 10`, schematic, 2026-12-21). Each stop names the first unit transistor of the core, xq1a. They are listed in the following table.

| corner | sample | time | copy | what was happening |
|---|---|---|---|---|
| fast | 3 | 2.690 µs | B | vdda ramping up through 1.81 V, core starting |
| typical | 8 | 2.797 µs | B | vdda ramping up through about 2.0 V, core starting |
| typical | 7 | 40.66 µs | A | vdda ramping up through about 2.24 V, the monitor's rising trip |

The other 27 samples run to the end. The earlier circuit, with one core instance a side, stopped in the same way in other samples at fast, at the enable node en_n or the unit core transistor (note on the duty bench operating point). With a 20 ns step limit it also stopped without mismatch at fast, at 1.585 µs at the enable node en_n of copy C.

## 2 Cause

The stop is a NaN in one Newton iterate, the same hazard as in the div4 bench (note Solver setting of the transient benches). The deck of fast sample 3, cut at 2.8 µs, stops at 2.690 µs as in the bench. Run with invalid-operation traps enabled after its operating point, it stops first in the kit's PSP model (psp103.osdi), taking the logarithm of -2.49 in the core mirror device xmp3 of copy B, whose core is starting on the vdda ramp. Every later trap follows from that NaN. Once an iterate is NaN every node is NaN, and the unit transistor xq1a is only the first NaN node that ngspice lists. A change of the integration method, the step limit, reltol or gmin moves the time points, so the iterate is either met or dodged, which is why each of them alone let the cut deck run on.

In the same sample the start-up gate sgb goes to -0.10 V between 2.25 and 2.39 µs, while vdda passes 0.65 to 1.0 V and every device on sgb is below threshold. This was not traced further, and the run with the setting below shows no stop there.

## 3 Fix

No circuit was changed. The bias bench now runs the div4 bench's setting, `.option method=trap reltol=1e-4 chgtol=1e-15`, in place of gear with the default tolerances. The mismatch runs with it are listed in the following table (`signoff sim signoff/hoarlo.toml bias --corner CORNER --samples 10 -j 1`, schematic, 2026-12-22, CPU minutes of the whole run on a loaded machine).

| corner | samples that ran | ready_low | kick_mv | vbg_v | CPU minutes |
|---|---|---|---|---|---|
| typical | 10 of 10 | 0 in every sample | 2.27 to 2.35 | 1.1911 to 1.2123 | 10.5 |
| slow | 10 of 10 | 0 in every sample | 1.64 to 1.73 | 1.1968 to 1.2225 | 10.4 |
| fast | 10 of 10 | 0 in every sample | 2.61 to 2.69 | 1.1863 to 1.2062 | 11.3 |

Samples 7 and 8 at typical and sample 3 at fast, which stopped with gear, run to the end. The earlier runs with gear took 6.7, 7.5 and 6.9 CPU minutes for the same ten samples at typical, slow and fast, so the setting costs about 1.4 to 1.6 times as much, and the three corners together about 32 CPU minutes. Each sample takes about 1.1 CPU minutes, well inside the bench's 10-minute time-out. With trap the kicks read 1.6 to 2.7 mV, against 0.4 to 2.1 mV with gear, still under the 5 mV bound. The highest rising trip at slow is 2.279 V, 96 mV under 2.375 V. As in the div4 bench, the setting was chosen by these runs and not derived from the mechanism.

The bench stops with an error when its transient ends early, because a stopped run had gone on to print figures from its truncated vectors (ready_low = 0 and kick_mv = 0 in the run of the earlier circuit at fast).
