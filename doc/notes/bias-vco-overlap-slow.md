# vco bench at slow on the eight-instance bias core

## 1 Failure

With the bias core of eight instances a side, the vco bench at slow misses vco_band_overlap: the least overlap is 0.85 % against 3 % (`signoff sim signoff/hoarlo.toml vco --corner slow`, schematic, 2026-12-21). The same bench on the earlier bias gives 4.32 % in a run of the same day. Both runs are compared in the following table.

| point | earlier bias | present bias |
|---|---|---|
| band 23, vctrl 0.5 V | 1.4713 GHz | 1.5196 GHz |
| band 27, vctrl 0.5 V | 1.3436 GHz | 1.3925 GHz |
| band 29, vctrl 0.5 V | 1.2874 GHz | 1.3365 GHz |
| kvco_b16 | 194.8 MHz/V | 182.5 MHz/V |
| vco_low_edge, vco_high_edge | 1.2351, 3.6287 GHz | 1.2374, 3.6280 GHz |

The other 61 band points agree within 0.2 %, and most within 0.03 %. The three points above read 3.3 to 3.8 % high, each above the band before it, and the slope of band 16 moves from -20.3 % to +26.0 % of its secant through a 0.11 % change at one gain point.

## 2 Cause

The ring's frequency is unchanged, and the bench miscounts its crossings. The vco deck at slow, band 23 and vctrl 0.5 V, run again with the bench's own step and stop time, gives the results in the following table.

| bias | fifth rising crossing | eighth | twelfth | crossings 5 to 8 | crossings 8 to 12 |
|---|---|---|---|---|---|
| earlier | 2.534 ns | 4.573 ns | 7.292 ns | 1.4713 GHz | 1.4713 GHz |
| present | 0.561 ns | 2.535 ns | 5.254 ns | 1.5196 GHz | 1.4713 GHz |

With the present bias the kick gives extra zero crossings of the differential output within the first nanosecond, so the fifth rising crossing still lies in the start-up transient and the period from the fifth to the eighth comes out short. The operating point of the bias is the same with either core (vbg 1.2082 against 1.2100 V, ib_vco 0.9424 against 0.9427 V), and its small difference is enough to change how the kicked ring starts.

## 3 Fix

The vco and duty benches now skip the start by amplitude. Each frequency run takes the peak of the differential ring output over the run and finds the first time the output rises through 90% of it. The small crossings of the kick never reach that level, so the rule holds at any band and corner without a count of start-up crossings. The vco bench times three periods from the second to the fifth rising zero crossing after that time, because the first full-swing period can still be 0.2% short. The duty bench only uses its frequency runs to choose the band and vctrl, and times them from the first to the fourth crossing. Its four measured duty periods start in the middle of the first period of that window. The stop time (7.5 periods at the run's lower bound), the step limit (50 steps a period at its upper bound) and trap integration are unchanged. A run that lacks its last crossing is run again three periods longer, and a run with no swing above 0.1 V stops the bench with an error.

The rule was checked on 40 ns runs of the vco bench's circuit at four points, with a step limit of 1/50 of a bound above each frequency. The results are listed in the following table, against the mean of the last ten periods before 40 ns.

| corner, band, vctrl | last ten periods | first to fourth crossing | second to fifth crossing (vco bench) | fifth to eighth after the kick | three periods from 5, 10, 20, 30 ns |
|---|---|---|---|---|---|
| slow, 23, 0.5 V | 1.45652 GHz | -0.011% | -0.010% | -0.011% | -0.009, -0.003, -0.003, +0.000% |
| typical, 0, 0.5 V | 3.68216 GHz | -0.009% | -0.025% | -0.017% | -0.005, +0.002, +0.005, +0.002% |
| typical, 6, 1.345 V | 3.13270 GHz | +0.062% | -0.001% | -0.001% | +0.001, +0.004, +0.004, -0.001% |
| fast, 31, 0.5 V | 1.80682 GHz | -0.007% | -0.015% | -0.015% | -0.003, -0.000, -0.001, +0.003% |

The vco bench's window ends 5.9 to 6.7 periods after the start, inside the stop time. In these runs the window reads within 0.025% of the period at 40 ns, and from 5 ns on the frequency moves by less than 0.01%. The drift of the ring after its start in Review of the logic and model, finding G9 (0.13% at typical, band 6 and vctrl 1.345 V, settling from about 60 ns on an earlier design), does not show at these points within 40 ns. A drift with a time constant well above 40 ns is not covered by these runs, and the bench does not wait for one.

## 4 Results

The vco bench with the new rule gives the figures in the following table (`signoff sim signoff/hoarlo.toml vco`, at each corner, 2026-12-21, schematic). The three points of section 1 now read 1.4561, 1.3306 and 1.2754 GHz at slow, each below the band before it.

| figure | slow | typical | fast |
|---|---|---|---|
| fmin_ghz (vco_low_edge, at most 1.9) | 1.2238 | 1.4863 | 1.8064 |
| fmax_ghz (vco_high_edge, at least 3.4) | 3.5421 | 4.3843 | 5.397 |
| least overlap_pct (vco_band_overlap, at least 3) | 3.6517 | 4.3629 | 5.1065 |
| greatest overlap_pct | 9.8072 | 12.337 | 14.95 |
| kvco_b00 (MHz/V) | 545.14 | 759.91 | 1012.5 |
| kvco_dev_b00_pct | 3.8341 | -5.8221 | -9.0319 |
| kvco_b16 (MHz/V) | 162.86 | 219.89 | 298.2 |
| kvco_dev_b16_pct | 5.8 | -3.5978 | 6.7541 |
| kvco_b31 (MHz/V) | 81.078 | 107.79 | 145.63 |
| kvco_dev_b31_pct | 7.135 | -4.6291 | 8.3553 |
| transient runs, time steps | 91, 38,729 | 91, 38,815 | 91, 38,958 |
| CPU time | 8.9 min | 6.4 min | 7.0 min |

Every row is met at every corner. No run was repeated, for its step limit or for a missing crossing (the bench prints both as one count). The time steps match the earlier rule's (38,677 at slow in Oscillator bench run time, section 5), so the cost is unchanged. The machine was shared with other simulations during every run.

A first version of the rule timed the vco bench from the first to the fourth crossing (bench vco at each corner, 2026-12-21, schematic). It gave the same band edges within 0.002 GHz and the same least overlaps within 0.01 points, but kvco_dev_b00_pct moved from +6.15 to -5.82 at typical, because the first full-swing period reads up to 0.2% high at some points and not at others. At slow, a run of the same day on the earlier bias core with the earlier rule gave 1.2241 GHz, 3.5432 GHz and 3.6582 %, and its bands 23, 27 and 29 at vctrl 0.5 V agree with the present ones within 0.2 %.
