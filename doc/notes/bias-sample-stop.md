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

The cause is not found. In fast sample 3 the solver had been taking steps of about 10 ns while the core turned itself on (start-up gate sgb at 1.71 V, na rising through 0.65 V, nd through 0.62 V, vbg through 0.31 V), and then failed to converge at any step.

The same deck, cut at 2.8 µs, runs past that point with any one of these changes: trap in place of gear, a 5 ns step limit, reltol of 1e-4, or gmin of 1e-10. Each of them only changes the solver's path, so the stop depends on that path rather than on a fixed state of the circuit. Earlier runs found that every setting tried stopped in some sample, so no setting is shown to be free of it, and the samples were not rerun with any of them.

One observation is unexplained. In fast sample 3 the start-up gate sgb goes to -0.10 V between 2.25 and 2.39 µs, while vdda passes 0.65 to 1.0 V and every device on sgb is below threshold. No device on that node can drive it below ground, so the value comes from the models or the solver at that bias.

## 3 Open

No circuit was changed for the solver. The bench now stops with an error when its transient ends early, because a stopped run had gone on to print figures from its truncated vectors (ready_low = 0 and kick_mv = 0 in the run of the earlier circuit at fast).
