# Duty bench run time

## 1 Failure

The 30 mismatch samples of the duty bench (10 at each corner) took about 75 CPU minutes in the sign-off run on a clean clone (Review of the first loop, finding F24), about 2.5 CPU minutes a sample, where the sign-off budget allows about 1.

## 2 Cause

Each sample ran up to eleven transients at a 2 ps step: band 0 at vmid for 6 ns, five steps of a binary band search for 6 ns each, up to four bisection steps of vctrl for 6 ns each, and a 12 ns duty run that was measured from 8 ns. The search runs need only the frequency, yet ran at 125 to 250 steps a period, and the duty run waited 8 ns for a duty cycle that settles within three periods.

## 3 Fix

The circuit and the kick are unchanged. The changes are listed in the following table.

| step | before | now |
|---|---|---|
| frequency runs | 6 ns at 2 ps, four periods after 3 ns | three ring periods from the fifth to the eighth rising crossing, at least 50 steps a period, stop at 7.5 periods of a lower bound |
| band search | binary, five runs | code predicted from band 0 (1/f linear in the code) and checked against its neighbours, two or three runs |
| vctrl search (band 0 below 3.2 GHz at vmid) | four bisection steps, a final bracket of 40 to 47 mV | secant from vmid until within 0.2% of 3.2 GHz, at most four runs |
| duty run | 12 ns at 2 ps (about 150 steps a period), ten periods from 8 ns | 200 steps a period at 2% above the frequency found, four periods from the middle of the ring's fifth period |
| operating point | gmin stepping from zero | the same, from .nodeset start values on the bias block |

The band search keeps its meaning. It ends only when the chosen code runs above 3.2 GHz and the code above it does not, which is the code that the binary search found as long as the frequency falls with the code. It chose band 5 at typical, 1 at slow and 10 at fast in every sample, and the old bench chose band 5 in samples 1 and 2 at typical as well. The vctrl search is not reached at any corner. It was run with the target raised to 4.4 GHz at typical, where it reached 4.4014 GHz in three runs (duty bench variant, typical, 2026-12-20, schematic).

A run whose frequency comes out above its step limit is repeated with a tighter one, and the duty run stops with an error if it had fewer than 200 steps a period.

## 4 Settling

The duty cycle after the kick was recorded over 16 ns at a 1.5 ps step, without mismatch (settling run of the duty bench's circuit, typical, band 5, vctrl 1.25 V, 2026-12-20, schematic). At the ring, the driver buffer and the output it is within 0.34 percentage points of its settled value (49.984%) in the third period and within 0.01 points from the fourth period on. The four measured periods begin after the middle of the fifth, and an even count averages out any alternation from the divider's load.

## 5 Results

The figures are listed in the following table. Each new range comes from bench duty at its corner, ten mismatch samples, 2026-12-20, schematic. The old ranges are those of the results table of Hoarlo, section 2.

| corner | duty_pct, old bench | duty_pct, new bench | band_code | CPU time, ten samples |
|---|---|---|---|---|
| typical | 48.5 to 51.8 | 48.51 to 51.78 | 5 | 6.1 min |
| slow | 48.3 to 52.3 | 48.33 to 52.28 | 1 | 6.8 and 7.4 min (two runs) |
| fast | 48.6 to 51.6 | 48.62 to 51.57 | 10 | 5.2 min |

Samples 1 and 2 at typical, the highest and the lowest of the ten, were also run on the old bench (bench duty before this change, typical, 2026-12-20, schematic). Their figures against the new bench's are listed in the following table.

| figure | sample 1, old | sample 1, new | sample 2, old | sample 2, new |
|---|---|---|---|---|
| duty_pct | 51.797 | 51.784 | 48.507 | 48.509 |
| duty_ring_pct | 50.667 | 50.664 | 50.241 | 50.240 |
| duty_buf_pct | 51.434 | 51.426 | 48.657 | 48.662 |
| freq_ghz | 3.2878 | 3.2925 | 3.3036 | 3.3084 |
| swing_mv | 1008.1 | 1013.4 | 1019.7 | 1030.4 |

The duty figures agree within 0.02 percentage points. freq_ghz reads 0.15% higher, because it is now taken 1 to 3 ns after the kick, where the ring is still in the slow drift described in Oscillator bench run time, section 4. swing_mv is the peak-to-peak of four periods in place of ten and reads up to 1% higher. The two samples took 5.2 CPU minutes together on the old bench.

Every sample ran at every corner. A sample took 31 to 44 CPU seconds on average at each corner, on a machine shared with six to seven other simulations.
