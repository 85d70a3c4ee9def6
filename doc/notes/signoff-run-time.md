# Run time of the sign-off run by bench

## 1 Failure

The clean-clone CI run of commit 98903b3 (`.ci/run`, 8 cores, 2026-12-22, schematic) took 40.3 minutes of wall time and 215.4 CPU minutes, against about 200 CPU minutes. A whole-loop run and up to four other simulations shared the machine during it.

## 2 Cause

The time of each bench and corner is listed in the following table. It was read from the run folders of that CI run, from the first file that signoff wrote into a run's folder to the last one that the run wrote, in minutes after the first run started. Each deck bench runs one ngspice process, so its wall time is close to its CPU time on a busy machine. The command benches print their own CPU time. Mismatch samples are summed.

| bench | runs a corner | typical | slow | fast | started, ended (typical, slow, fast) |
|---|---|---|---|---|---|
| loop | 1 | 25.0 wall, 32.1 CPU | 30.7 wall, 38.1 CPU | 27.2 wall, 34.3 CPU | 8.8 to 33.8, 9.0 to 39.6, 9.0 to 36.3 |
| model | 1 | 6.4 wall | 7.6 wall, 9.9 CPU | 8.1 wall, 10.3 CPU | from 0.0 |
| spur | 1 | 7.0 | 7.0 | 7.1 | 0.0 to 7.0, 0.0 to 7.0, 4.4 to 11.5 |
| bias | 10 samples | 6.5 | 6.9 | 6.1 | 9.0 to 14.9 |
| duty | 10 samples | 5.8 | 3.9 | 5.1 | 4.7 to 9.2 |
| vco | 1 | 4.4 | 7.1 | 4.7 | from 0.0 |
| div4 | 1 | 4.8 | 4.8 | 4.8 | 14.8 to 21.2 |
| cp | 1 | 3.3 | 3.6 | 3.0 | 19.3 to 23.0 |
| power | 1 | 6.0 | | | 8.8 to 14.8 |
| refrx | 1 | 2.2 | 1.9 | 2.0 | 14.4 to 16.7 |
| div58 | 1 | 1.6 | 1.4 | 1.3 | 16.6 to 19.4 |
| push | 1 | 0.3 | 0.4 | 0.3 | 18.2 to 19.3 |
| logic | 1 | 0.2 | | | 9.0 to 9.2 |

The loop bench takes about half of the CPU time (104.5 of 215.4 minutes) and sets the wall time. Its three corners start only about 9 minutes into the run, after the first wave of the vco, spur, model and duty benches, and the slow corner ends last at 39.6 minutes. Every other bench had ended by 23.0 minutes, so the last 16 minutes ran only the loop bench.

## 3 Fix

The loop bench runs its settling run and its transistor run side by side (note Run time of the loop bench, section 8), which took the wall time from 49.9 to 40.3 minutes. The figure of section 1 was measured on a shared machine, where each step costs more (19 to 20 ms a step in the settling run against 16 to 18 ms in lighter runs). The next clean-clone CI run, of commit bb221c1 with the same circuits and the same figures, had the whole-loop run beside it only for its first quarter hour and took 36.0 minutes of wall time and 183.2 CPU minutes, the loop bench 21.7, 28.7 and 24.5 minutes at typical, slow and fast. The order in which the benches start was not changed, so the loop bench still waits for the first wave.

The run after it, of commit 82c4137 (records changed only), took 40.4 minutes of wall time and 225.9 CPU minutes on the same machine with no other run started beside it, and gave the same figures. Its loop bench took 34.8, 41.1 and 37.7 CPU minutes at typical, slow and fast. The cause of the spread between the two runs was not traced, so the CPU time stays an open item (signoff_cpu_time).

## 4 Run of commit 48c7276

The clean-clone CI run of commit 48c7276 (`.ci/run`, 8 cores, 2026-12-23, nothing else started beside it, schematic) took 41.4 minutes of wall time and 233.5 CPU minutes, and ended SIGNOFF OPEN with only the open rows failing. Its benches are listed in the following table, read from the run folders as in section 2 (wall minutes of each corner, summed over mismatch samples) and, for the command benches, from the CPU minutes that they print.

| bench | typical | slow | fast | started, ended (minutes into the run) |
|---|---|---|---|---|
| loop | 26.1 wall, 35.1 CPU | 32.8 wall, 41.6 CPU | 29.2 wall, 37.9 CPU | 7.9 to 40.7 |
| model | 6.7 wall, 9.1 CPU | 6.9 wall, 9.8 CPU | 7.3 wall, 10.6 CPU | 0.0 to 7.3 |
| spur | 7.0 | 5.6 | 5.9 | 0.0 to 10.0 |
| bias, 10 samples | 5.1 | 5.7 | 7.4 | 8.1 to 13.5 |
| duty, 10 samples | 4.0 | 2.8 | 3.8 | 4.6 to 8.2 |
| cp | 4.2 | 3.9, and 3.9 at 0 C | 3.4 | 17.4 to 23.1 |
| div4 | 3.9 | 3.6 | 4.2, and 4.0 at 105 C and low supply | 13.5 to 22.5 |
| power | 5.9 | | | 7.9 to 13.8 |
| refrx | 2.1 | 2.0 | 1.8 | 12.8 to 15.1 |
| div58 | 1.5 | 1.4 | 1.5 | 15.0 to 18.0 |
| push | 0.4 | 0.5 | 0.5, and 0.5 at 105 C and low supply | 16.6 to 18.4 |

The loop bench again takes about half the CPU time (114.7 minutes) and sets the wall time. Every other bench had ended by 23.1 minutes, so the last 17.6 minutes ran only the three loop benches. Against the run of commit bb221c1 (183.2 CPU minutes) this run adds the crossing rows (about 12 CPU minutes), the fit's two probes at the preset taps for the logic's trim law, and the duty deck's tap-chain start values, and saves a repeated spur lock deck and the duty runs' tails. Every bench ended within half its time-out.
