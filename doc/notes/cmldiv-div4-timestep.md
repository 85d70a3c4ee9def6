# Timestep too small in the div4 bench

## 1 Failure

The div4 bench stopped with "timestep too small" at typical and fast, naming the unit transistor of the bias core (xbias.xq1), while no node of hoarlo_bias was moving. At typical it stopped 85.6 ps into the 1.0 GHz point, at fast 32.6 ns into it. Once the bench drove the divider from hoarlo_vcobuf, the same message named the buffer's input transistors (xbuf.xq1, xbuf.xq3) at other points.

## 2 Cause

The step collapses to about 1e-23 s at an npn13G2, in the bias core while none of its nodes moves and in the buffer at its switching input pair. A two-point copy of the committed deck runs to the end with KLU in place of the sparse solver, and the present deck runs with gear, so the circuit is not the cause. The failing device and time move with the solver and the stimulus, which points at the trapezoidal rule on the internal nodes of the kit's HBT model. The cause was not isolated further.

## 3 Fix

The div4, div58, refrx, power and bias benches now set `.option method=gear` with the default sparse solver. KLU alone did not cure the divider bench, and KLU cannot be used for .noise. No circuit was changed.

## 4 Verification

All runs below are schematic simulations of 2026-12-20, and each one is listed in the following table with its result.

| deck | corner | integration, solver | result |
|---|---|---|---|
| div4 as committed, 12 points | typical | trap, sparse | stops at 1.0 GHz (85.6 ps, xbias.xq1) |
| div4 as committed, 1.0 and 3.2 GHz only | fast | trap, sparse | stops at 1.0 GHz (32.6 ns, xbias.xq1) |
| div4 as committed, 1.0 and 3.2 GHz only | typical | trap, KLU | runs, both points pass |
| div4 as committed, 1.0 and 3.2 GHz only | fast | trap, KLU | runs, both points pass |
| div4 driven from hoarlo_vcobuf | typical | trap, sparse | 1.0 GHz passes, stops at 1.5 GHz (5.9 ns, xbuf.xq1) and 2.0 GHz (0.41 ns, xbuf.xq3) |
| div4 driven from hoarlo_vcobuf, 14 points | typical | trap, KLU | stops at 2.0 GHz (16.9 ns, xbuf.xq1), the other 13 points pass |
| div4 driven from hoarlo_vcobuf, 11 points | typical | gear, sparse | runs, every point passes |
| div4 as now, 9 points | typical, slow, fast | gear, sparse | runs, every point passes |
| div4 as now | typical | gear, KLU | 1.0 GHz passes, stops at 2.0 GHz (2.4 ns, xbuf.xq1) |
| div4 as now | fast | gear, KLU | the first 5 points pass, and the run was ended after them |

The 2-point runs with KLU reproduce the committed bench's 3.2 GHz figures (typical: 1.071 mA a stage, duty 52.0%; fast: 1.350 mA, 52.4%). Between trap with KLU and gear on the same 3.2 GHz point, the div4_clk duty cycle differs by 0.001 percentage points.

The div58 bench gives the same figures with both methods at typical: every division ratio and duty cycle, runt_ok, fb_min_pulse_ns and the prescaler result are unchanged. The refrx bench was run with trap at step limits of 50 ps and 12.5 ps and with gear at its present limits of 100 ps and 19.5 ps (typical). Its duty cycles move by at most 0.2 percentage points, its delays by at most 20 ps and its pad levels by 0.02 mV, and neither run has a stopped edge.

The committed vco, duty (nominal, no mismatch) and bias benches were run at typical with trap and with gear, otherwise unchanged. All ran with both methods. Their figures are listed in the following table, each with the CPU time of its run on a machine running seven or eight other simulations.

| figure | trap | gear | change |
|---|---|---|---|
| vco fmin_ghz | 1.5044 | 1.4965 | -0.53% |
| vco fmax_ghz | 4.5138 | 4.5071 | -0.15% |
| vco overlap_pct, least | 4.985 | 4.995 | +0.01 points |
| vco kvco_b00 (MHz/V) | 840.5 | 834.4 | -0.7% |
| vco kvco_b16 (MHz/V) | 250.0 | 247.2 | -1.1% |
| vco kvco_b31 (MHz/V) | 123.7 | 122.0 | -1.4% |
| vco CPU time (s) | 786 | 626 | |
| duty duty_pct | 49.983 | 49.983 | 0 |
| duty freq_ghz | 3.3070 | 3.3057 | -0.04% |
| duty CPU time (s) | 191 | 169 | |
| bias vbg_v | 1.2018 | 1.2018 | 0 |
| bias ib_mean_ua | 49.927 | 49.927 | 0 |
| bias ready_vdda_v | 2.1955 | 2.1957 | +0.2 mV |
| bias CPU time (s) | 92 | 76 | |

Gear reads the ring slightly slower than trap at the same step limit, by up to 0.5% in frequency and 1.4% in gain, which is small against the margins of the oscillator rows. The jitter decks that take the ring's or the latch's response to charge kicks were not run with gear.

The bias bench under mismatch at fast (samples 1 to 10) is not cured by any of these settings. The runs of 2026-12-20 are listed in the following table, and an earlier record with trap and the sparse solver is in *Duty bench operating point with the bias*, section 5.

| integration, solver | samples that stop with "timestep too small" | CPU time (s) |
|---|---|---|
| gear, sparse | 4, 8 and 10 | 653 |
| gear, KLU | 5 | 846 |
| trap, KLU | 5 | 811 |
| trap, sparse (earlier record) | 1 | |

Each stop names a different node or device of the bias cell (en_n, enb_h, the unit core transistor) during a supply ramp or an enable edge, so that bench needs its own study.
