# Duty bench runs past their measured windows

## 1 Failure

The duty bench took 224, 206 and 282 CPU seconds for its ten mismatch samples at typical, slow and fast, and a second run at fast took 250 s (`signoff sim signoff/hoarlo.toml duty --corner CORNER -j 1`, 2026-12-23, commit ef86a08, schematic, on a machine shared with other simulations). Fast is the costliest corner by its own counts, with 46 transients and 45,448 accepted time points against 44 and 44,586 at typical. More than a quarter of those points came after the last crossing that a run's figures use.

## 2 Cause

Every transient ran to its stop time. The stop time of a frequency run is 7.5 periods at the lower bound of its frequency, and that of the duty run 11.5 periods, so that the window fits at either end of the bounds. Sample 1 at typical, run with its crossing times printed (duty bench deck of sample 1, typical, 2026-12-23, commit ef86a08, schematic), used the following share of each run.

| run | points | stop time | last crossing used |
|---|---|---|---|
| band 0 at vmid | 1,021 | 3.00 ns | 1.37 ns |
| band 5 | 427 | 2.45 ns | 1.68 ns |
| band 6 | 426 | 2.53 ns | 1.74 ns |
| duty run, band 5 | 2,414 | 3.62 ns | 2.33 ns (fifth output edge after the start) |

The band 0 run carries the widest bounds (2.5 to 6.5 GHz), because nothing is known of the ring before it.

## 3 Fix

The circuit, the step limits (50 steps a period at the upper bound, 200 in the duty run), the stop times, the windows and the searches are unchanged. Each transient is now paused at a count of time points and ends there when its window is complete. The pauses are listed in the following table.

| run | pause (points) | complete when |
|---|---|---|
| frequency runs | 310 fup / flow, 5.9 periods at flow with 5% more points than the step limit gives | four rising ring crossings after the ring first reaches 90% of its peak |
| duty run | 1740 fup / flow, 8.6 periods at flow with 1% more points | as above, and five rising edges after the start of the duty window at the ring, the driver buffer and the output |

A frequency run's window ends about 3.8 periods after the ring reaches 90% of its peak, so a run paused at 5.9 periods is complete unless the ring takes more than about 2.1 periods to grow. The duty run's window ends at most 6.3 periods after that point. A run that is not complete at its pause is resumed to its stop time.

The pause is set by a count of points and never by time, because ngspice sets a breakpoint at a stop time, which moves every later step. In a small test deck a pause by count, even with a resume, left every point as in the same run without it. In this bench a resumed run takes one more Newton iteration at the point where it paused, which moved one figure of a trial version that paused every run several times (duty_ring_pct of sample 5 at fast, 49.8631 against 49.863). The crossings are counted on the vectors before the run's meas lines are read, because a meas that finds nothing prints an error that signoff reads as a missing figure. ngspice prints "Too many iterations without convergence" at each pause, and no iteration limit is involved.

## 4 Results

Every figure of every sample is unchanged to the printed digit at typical, slow and fast (duty_ring_pct, duty_buf_pct, duty_pct, freq_ghz, swing_mv, band_code and vctrl_v of the ten samples, compared line by line with the runs of section 1). No run was resumed at any corner. The CPU time and counts are listed in the following table, each run being `signoff sim signoff/hoarlo.toml duty --corner CORNER -j 1`, 2026-12-23, commit ef86a08 with this change, schematic.

| corner | CPU before (s) | CPU now (s) | transients | accepted points before | accepted points now |
|---|---|---|---|---|---|
| typical | 225.9 | 155.5 | 44 | 44,586 | 34,234 |
| slow | 207.6 | 143.7 | 30 | 38,614 | 29,530 |
| fast | 283.7 and 251.9 | 214.7 and 194.4 | 46 | 45,448 | 34,906 |

The CPU time is user and system time of the whole run under `/usr/bin/time` on a shared machine, where the same deck varied by up to 13% between two runs. The point counts are exact. Sample 1 was also run alone with ngspice's resource report (decks of sample 1, 2026-12-23, commit ef86a08, schematic), as listed in the following table.

| sample 1 | Newton iterations | of them in transients | accepted points | operating point CPU (s) | transient CPU (s) |
|---|---|---|---|---|---|
| typical, before | 17,859 | 14,867 | 4,288 | 2.7 | 13.7 |
| typical, now | 14,374 | 11,382 | 3,289 | 2.6 | 9.8 |
| fast, before | 39,605 | 18,295 | 4,714 | 17.0 | 15.7 |
| fast, now | 35,324 | 14,014 | 3,625 | 17.2 | 11.9 |

The operating points are not changed. Each transient solves its own by gmin stepping (`.option noopiter`), and at fast sample 1 they take 21,310 Newton iterations, about half the CPU time of the sample. The duty run's operating point is that of the search run of the same band, and a transient starts from a solved point only by an initial condition, which would skip its own operating point.
