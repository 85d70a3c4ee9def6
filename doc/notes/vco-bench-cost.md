# Oscillator bench run time

## 1 Failure

In the sign-off run on a clean clone, the vco bench at fast did not finish within its 20-minute time-out on a fully loaded machine. The bench took about 20 CPU minutes a corner under that load (Review of the first loop, finding F24). At typical on the shared design machine (bench vco, typical, 2026-12-20, schematic) it took 779 CPU seconds for 91 transient runs and 87,747 time steps.

## 2 Cause

Every run waited 2 ns after the kick and then timed ten periods, with a stop time of 11.5 periods at 85% of the band before and a step limit from the band before. Most steps went into the wait, into periods that the figure does not need and into the slack of the two bounds. Each run also began with an operating point that needed about 640 iterations of gmin stepping, about 1 s of CPU.

## 3 Fix

The circuit and the kick are unchanged. The changes to the runs are listed in the following table.

| change | before | now |
|---|---|---|
| measured window | ten periods from the first rising crossing after 2 ns | three periods, from the fifth to the eighth rising crossing after the kick |
| stop time | 2 ns and 11.5 periods at 85% of the band before | 7.5 periods at a lower bound of this run's frequency |
| step limit | 1/50 of the band before's frequency | 1/50 of an upper bound of this run's frequency |
| bounds of a band end | the band before | 1/f extrapolated over the band code (low end), the band before's high-to-low ratio (high end), with margins of 2 to 8% |
| bounds of a gain point | the top and bottom of the band | the top of the band (one step limit for all nine points) and the point before |
| run faster than its step limit | not checked | run again with the limit 2% above its frequency |
| operating point | gmin stepping from zero | .nodeset start values on the bias block |

Every run still has at least 50 steps a period with trap integration. The nine gain points of a band share one step limit, as before, because the integration error of trap at 50 steps a period (about 0.1% of the frequency) must be nearly the same at neighbouring points to drop out of the 0.1 V slopes. A first version that gave each point its own limit moved the Kvco deviations by up to 1 percentage point (bench vco, typical, 2026-12-20, schematic).

With the start values the operating point converges by plain Newton in about 15 iterations at typical and fast. At slow it does not converge by plain Newton even from the exact slow solution, so it falls back to gmin stepping as before. A start value fixes no voltage, and the solution is the same.

## 4 Settling after the kick

The period after the kick was recorded over 40 ns in four settling runs of the vco bench's circuit with a 2.2 to 6 ps step (typical, 2026-12-20, schematic). The results are listed in the following table, where the settled value is the mean of the last ten periods.

| band, vctrl | settled | period within 0.3% from | period within 0.1% from | new window against the old |
|---|---|---|---|---|
| 0, 0.5 V | 3.7754 GHz | period 5 (1.0 ns) | period 56 (14.5 ns) | +0.024% |
| 31, 0.5 V | 1.5048 GHz | period 4 (2.4 ns) | period 11 (7.1 ns) | +0.015% |
| 31, 2.0 V | 1.6144 GHz | period 4 (2.3 ns) | period 8 (4.7 ns) | +0.011% |
| 16, 1.25 V | 2.2478 GHz | period 4 (1.7 ns) | period 27 (11.9 ns) | +0.030% |

The ring reaches its amplitude within three periods. After that the period drifts by 0.1 to 0.25% over the next 10 to 40 ns. Oscillator frequency after start-up, section 2, traces a drift of this kind to the varactor taps and the tail mirror gate, which settle slowly once the ring swings. These runs did not separate its causes. The old ten-period window sat in the same drift, so the old and new figures read 0.1 to 0.25% above the frequency after 40 ns, and the new window reads at most 0.03% above the old one in these runs.

The gain figures were checked the same way on band 0 at its nine points, run for 30 ns each with the bench's step limit (settling runs of the vco bench's circuit, typical, 2026-12-20, schematic). The results are listed in the following table.

| window | kvco_b00 | kvco_dev_b00_pct |
|---|---|---|
| old, ten periods from 2 ns | 840.4 MHz/V | 6.12 |
| new, periods 5 to 7 | 844.9 MHz/V | 5.59 |
| last ten periods before 30 ns | 837.8 MHz/V | 8.47 |

The 0.1 V slopes depend on the window by up to 3 percentage points, because the drift differs from point to point. The new and old windows differ by less than either differs from the late one.

## 5 Results

The figures of the new bench and those of the old bench are listed in the following table. The typical column of the old bench is a run on 2026-12-20 (bench vco, typical, schematic). Its slow and fast columns come from the results table of Hoarlo, section 2, and from Ring oscillator and buffers, section 3, which name no run. Every new figure comes from bench vco at its corner, 2026-12-20, schematic.

| figure | typical old | typical new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.5044 | 1.5047 | 1.234 | 1.2351 | 1.835 | 1.8362 |
| fmax_ghz | 4.5138 | 4.5137 | 3.627 | 3.6287 | 5.584 | 5.5924 |
| least overlap_pct | 4.9853 | 4.9814 | 4.32 | 4.3192 | 5.87 | 5.8691 |
| kvco_b00 (MHz/V) | 840.5 | 844.7 | 633 | 636.5 | 1066 | 1076.6 |
| kvco_b16 (MHz/V) | 250.0 | 250.8 | 194 | 194.8 | 329 | 330.5 |
| kvco_b31 (MHz/V) | 123.7 | 123.5 | 97 | 97.3 | 163 | 163.0 |
| kvco_dev_b00_pct | 6.18 | 5.48 | | -20.89 | | 18.98 |
| kvco_dev_b16_pct | -7.13 | -6.74 | | -20.27 | | 17.61 |
| kvco_dev_b31_pct | -9.01 | -9.08 | | -19.50 | | 16.31 |
| worst Kvco deviation | -9.01 | -9.08 | -19.6 | -20.89 | +19.5 | +18.98 |

At typical every band end agrees with the old run within 0.035% and every gain point within 0.11%. The band figures agree within 0.2% at every corner and the overlap within 0.01 percentage points. Kvco agrees within 1%, and its deviation within 1.3 percentage points, which is below its own dependence on the window.

The CPU time of each run is listed in the following table. The machine was shared with six to seven other simulations, so a step cost more than on an idle core, and the same deck took up to 20% more CPU time from one run to the next. No run was measured on an idle core. No transient had to be repeated for its step limit.

| corner | transients | time steps | CPU time |
|---|---|---|---|
| typical, old bench | 91 | 87,747 | 13.0 min |
| typical | 91 | 38,795 | 6.1 and 5.5 min (two runs) |
| slow | 91 | 38,677 | 7.8 and 7.9 min (two runs) |
| fast | 91 | 39,020 | 5.3 and 6.5 min (two runs) |

At slow about 2 CPU minutes go into gmin stepping, one operating point for each run.
