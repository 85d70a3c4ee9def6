# Ring drift at the start of the short run

## 1 Failure

The short run starts from a DC operating point, and the ring's frequency is still falling when the step reaches the detector. The short run now prints this drift as short_ring_drift_mhz. Holding the ring's tail bias at its settled value in the operating point was tried as a cheap fix, and it changed nothing.

The trial used the ring deck of the jitter estimate (hoarlo_vco with hoarlo_vcobuf, the clock followers and hoarlo_bias), at typical, band 6 and vctrl 1.3448 V held by a source, for 120 ns at 6.06 ps (2026-12-21, schematic). It was run once from the DC operating point and once with `.ic v(ib_vco)` at the mean of ib_vco over 80 to 120 ns. The two runs are listed in the following table, with each 10 ns window against the window before it.

| window | frequency | drift from DC start | drift with ib_vco held | ib_vco |
|---|---|---|---|---|
| 12 to 22 ns | 3.21334 GHz | -4.351 MHz | -4.357 MHz | 0.93246 V |
| 22 to 32 ns | 3.21136 GHz | -1.979 MHz | -1.981 MHz | 0.93166 V |
| 32 to 42 ns | 3.21046 GHz | -0.899 MHz | -0.900 MHz | 0.93126 V |
| 42 to 52 ns | 3.21007 GHz | -0.384 MHz | -0.385 MHz | 0.93105 V |
| 52 to 62 ns | 3.20991 GHz | -0.161 MHz | -0.162 MHz | 0.93095 V |
| 72 to 82 ns | 3.20984 GHz | -0.012 MHz | -0.013 MHz | 0.93087 V |

## 2 Cause

ib_vco is 0.930837 V in the DC operating point and 0.930845 V when settled in oscillation, so the operating point already holds it at its running value. The ring's start pushes it up by about 1.6 mV, and it then decays with a time constant of about 13 ns. The drift falls below 0.2 MHz a window only about 55 ns after the ring starts, while the short run's step reaches the detector about 16 to 26 ns after it.

## 3 Drift in the whole loop

The whole transistor loop drifts in the same way. The short run's deck with the detector off and the host clock idle was run for 80 ns from its operating point (bench loop decks, 2026-12-22, schematic), at typical (band 6, code 14, vctrl 1.3448 V) and at slow (band 1, code 12, vctrl 1.1555 V). The drift between consecutive 10 ns windows is given in the following table by the end of the later window.

| window end | typical | slow |
|---|---|---|
| 22 ns | -4.247 MHz | -4.608 MHz |
| 32 ns | -2.018 MHz | -2.506 MHz |
| 42 ns | -0.940 MHz | -1.369 MHz |
| 52 ns | -0.441 MHz | -0.736 MHz |
| 62 ns | -0.191 MHz | -0.374 MHz |
| 72 ns | -0.119 MHz | -0.202 MHz |

The drift halves about every 10 ns, a time constant of about 13 ns at typical and 15 to 16 ns at slow. vctrl also relaxes towards c1top after the ring's start has pushed it up by about 0.7 mV, which adds about -0.03 MHz a window late in the run.

## 4 Fix

The lock probe and the short run now start from the last point of a lead-in, a 60 ns run of the same deck at the fit's lock point (note Saved start state of the loop decks). The lead-in's frequency over its last 10 ns and the fitted gain give the lock probe's vctrl. The run is aligned to the first fb_clk edge at least 20.5 ns after its start, so the ring has run at least 80.5 ns when the detector compares its first edges, five time constants at slow.

The short run prints the drift between the last two 10 ns windows before those first edges (short_ring_drift_mhz), and the bench fails with loop.locked 0 when it exceeds 0.2 MHz. With the drift halving each window, 0.2 MHz leaves at most about 0.4 MHz still to settle, which adds about 2 ps at fb_clk over the ten cycles (0.4 MHz over 16 ns), 0.4% of the 0.5 ns step and a fifth of the lock probe's frequency tolerance of 0.96 MHz. The earlier start left about 6 MHz to settle.

The windows end at the first compared edges and not at the step, because the pump pulse of those edges is the loop's own action (note First pump pulse of the short run).

## 5 Results

The loop bench runs of 2026-12-22 at typical and slow (schematic) started from the lead-in and are listed in the following table. They were made while the windows still ended at the step, so the printed short_ring_drift_mhz holds the first pump pulse. The drift before the first compared edges was taken from the same runs' vectors with the bench's own functions.

| figure | typical | slow |
|---|---|---|
| lead-in, last 10 ns | 3.19424 GHz | 3.19482 GHz |
| lead-in, drift into its last window | -0.248 MHz | -0.467 MHz |
| lock probe | 1.3540 V, 3.20022 GHz | 1.1646 V, 3.19966 GHz |
| aligned edge | 21.802 ns | 18.355 ns |
| drift before the first compared edges | +0.023 MHz (10 ns windows) | -0.101 MHz (8.93 ns windows) |
| printed drift, windows ending at the step | +0.369 MHz | +0.454 MHz |
| short_start_error_ps | 0.55 | 0.31 |

At slow the aligned edge left room for windows of 8.93 ns only, and the present bench aligns that run 10 ns later.

The loop bench runs of commit a063769 (signoff sim, 2026-12-22, schematic) read the drift over the two 10 ns windows before the first compared edges at every corner. They are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| lead-in, last 10 ns | 3.21468 GHz | 3.21808 GHz | 3.21069 GHz |
| lead-in, drift into its last window | -0.134 MHz | -0.114 MHz | -0.116 MHz |
| lock probe | 1.2218 V, 3.19964 GHz | 1.3222 V, 3.19960 GHz | 1.2555 V, 3.19999 GHz |
| short_ring_drift_mhz | -0.152 | -0.051 | -0.152 |
| short_start_error_ps | -0.30 | -0.52 | 2.46 |
