# Varactor taps that follow the die temperature

## 1 Design

The four varactor taps vt0 to vt3 of hoarlo_vco fall as the die warms, so that the varactors offset part of the ring's drift over temperature. The tap current is the same 20 µA copy of ib_vco as before (vbg over an rppd in hoarlo_bias, cascoded and turned around by the weak-inversion PMOS mirror). Its ladder keeps the three upper rppd segments of 12.5, 10 and 10 kohm, and the bottom segment of 77.5 kohm is replaced by 6.2 kohm of rppd on two diode-connected npn13G2 of Nx = 8 (xqt1, xqt2). Each diode carries 20 µA, 2.5 µA an emitter, and falls by about 1.35 mV/K, so every tap falls by the same 2.7 mV/K and the spacing of the comb is unchanged.

The tap law is bounded by two limits. At slow and 0 °C the top tap must stay 0.175 V below vdda (2.375 V) for xmto, and a falling tap is at its highest there. The slope of a stack of HBT diodes is about its voltage over 500 K, so two diodes (1.45 V at 0 °C) are the most that fit under the bottom tap and set the slope. The 6.2 kohm segment sets the height of the comb, which puts the top tap at exactly 2.20 V at slow and 0 °C. Because the diodes do not scale with the copy's current, only the resistor share of each tap carries the copy's error over the corners (3% low at slow before), and the comb at typical and 27 °C sits 50 mV below the earlier 1.55 to 2.2 V.

The taps of the generator alone are listed in the following table. They come from operating points of hoarlo_bias and hoarlo_vco at each corner's process and supply (2026-12-22, schematic, development deck that was not kept). The supply figure is the move of vt3 for a 0.1 V rise of vdda, in V/V.

| corner | vt0 at 0, 27, 52.5, 105 °C (V) | vt3 at 0, 27, 52.5, 105 °C (V) | fall of vt0, vt3 over 0 to 105 °C | vdda less vt3 at 0 °C | vt3 against vdda |
|---|---|---|---|---|---|
| typical | 1.573, 1.501, 1.432, 1.285 | 2.228, 2.152, 2.080, 1.929 | 289, 299 mV | 0.272 V | 0.010 to 0.018 |
| slow | 1.575, 1.506, 1.438, 1.293 | 2.200, 2.135, 2.066, 1.920 | 282, 280 mV | 0.175 V | 0.011 to 0.027, 0.111 at 0 °C |
| fast | 1.571, 1.498, 1.428, 1.280 | 2.239, 2.162, 2.089, 1.935 | 291, 304 mV | 0.386 V | 0.011 to 0.013 |

The flat ladder gave 2.140 to 2.111 V on vt3 at slow and 2.259 to 2.212 V at fast over the same range, with 0.035 to 0.084 V/V against vdda. The diodes lower the ladder's impedance, so the taps move less with vdda everywhere except at slow and 0 °C, where xmto is at the edge of its headroom.

## 2 Oscillator benches

The vco bench gave the results in the following table (bench vco at each corner, 2026-12-22, schematic), beside the flat ladder's figures of 2026-12-21 (note vco bench at slow on the eight-instance bias core, section 4). Each run took about 5 minutes with two benches at once on a shared machine.

| figure | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (at most 1.9) | 1.4868 (1.4863) | 1.2270 (1.2238) | 1.8066 (1.8064) |
| fmax_ghz (at least 3.4) | 4.3790 (4.3843) | 3.5195 (3.5421) | 5.3948 (5.3970) |
| least overlap_pct (at least 3) | 4.258 (4.363) | 3.037 (3.652) | 5.059 (5.107) |
| kvco_b00 (MHz/V), deviation | 757.5, +12.45% (-5.82%) | 542.7, -51.31% (+3.83%) | 1015.4, -6.48% (-9.03%) |
| kvco_b16 (MHz/V), deviation | 217.5, -7.03% (-3.60%) | 155.9, -56.03% (+5.80%) | 297.7, +6.56% (+6.75%) |
| kvco_b31 (MHz/V), deviation | 106.4, -8.68% (-4.63%) | 76.0, -55.73% (+7.14%) | 145.5, +7.60% (+8.36%) |

Every vco row is met at every corner, with the least overlap at slow 0.04 points above its limit (bands 30 and 31). The Kvco deviation now meets 8% at fast on every band, and misses it at typical on bands 0 and 31 and at slow on every band (note Gain and reach of the tracking taps).

The push bench gave the results in the following table (bench push at each corner, 2026-12-22, schematic, about 4 minutes each).

| corner | band | vctrl | pushing_mhz_v (-100 to 100) | kvco_mhz_v |
|---|---|---|---|---|
| typical | 5 | 1.1661 V | +11.5 | 486.1 |
| slow | 1 | 1.1211 V | +19.7 | 493.6 |
| fast | 10 | 1.2182 V | +5.1 | 452.9 |

The duty bench gave 48.48% to 51.48% at typical and 48.63% to 51.29% at fast over its ten samples, and at slow samples 8 and 10 found no operating point while the other eight gave 48.11% to 51.93% (bench duty at each corner, 2026-12-22, schematic, note Duty bench samples without an operating point on the diode taps).

Three ladders with the same top tap and a different top segment were run at typical to find the spacing that keeps Kvco flat (bench vco, typical, 2026-12-22, schematic). Their taps at 27 °C and worst deviations are listed in the following table.

| taps at 27 °C (V) | kvco_dev_b00_pct | kvco_dev_b16_pct | kvco_dev_b31_pct | least overlap_pct |
|---|---|---|---|---|
| 1.53, 1.73, 1.93, 2.15 | +15.63 | +10.07 | +8.22 | 4.317 |
| 1.50, 1.70, 1.90, 2.15 (as built) | +12.45 | -7.03 | -8.68 | 4.258 |
| 1.47, 1.67, 1.87, 2.15 | -11.65 | -16.27 | -18.06 | 4.196 |
| 1.44, 1.64, 1.84, 2.15 | -19.95 | -24.65 | -27.39 | 4.128 |

The deviation turns from a bump at the top (1.45 to 1.55 V) to a dip as the lower taps fall, and no spacing with the top tap at 2.15 V brings every band within 8%. The ladder as built keeps the earlier ratios.

## 3 Temperature hold

The model bench gave the results in the following table (bench model, slow and fast, 2026-12-22, model fitted to the schematic), beside the flat ladder's figures of 2026-12-21 (note Lock lost across the temperature range).

| figure | slow | fast |
|---|---|---|
| ring_temp_drift_pct, four modes | -2.22 to -2.68 (3.9 to 5.7 in magnitude) | -1.77 to -2.49 (3.5 to 4.4 in magnitude) |
| sweeps held | 5 of 8 (5 of 8) | 7 of 8 (7 of 8) |
| temp_hold_margin_mv | 133.8 (90.3) | 164.1 (170.2) |
| temp_hold_ok | 0 | 0 |
| loop_bandwidth (1.9 to 3.1 MHz) | 2.605 to 2.806 | 2.452 to 2.504 |
| phase_margin (at least 55 deg) | 56.31 to 56.86 | 56.93 to 57.01 |
| cold_start (at most 25 µs), relock (at most 4 µs) | 16.98 to 17.37, 1.02 to 1.41 | 17.37, 1.02 to 1.41 |
| CPU minutes (of which the hold) | 6.9 (2.5) | 8.1 (5.0) |

At typical, where the hold does not run, the model bench gave 2.240 to 2.468 MHz of bandwidth, 57.60 to 57.64 deg of phase margin, 3.98 ps rms of jitter (estimate), 17.37 to 17.76 µs of cold start and 1.02 to 1.41 µs of relock in 6.6 CPU minutes (bench model, typical, 2026-12-22, model fitted to the schematic), against 4.14 ps on the flat ladder (2026-12-21). Bandwidth, phase margin, cold start and relock are met at all three corners and jitter at typical, where its row is stated.

The drift at vmid is about half the flat ladder's, and every sweep calibrated at 105 °C now holds at both corners, with at least 429 mV inside the window. Each sweep that fails was calibrated at 0 °C and lost lock near the hot end. The failed sweeps are listed in the following table.

| corner | mode | band | lock vctrl at 0 °C | lock lost at | vctrl there |
|---|---|---|---|---|---|
| slow | 1 | 9 | 1.3529 V | 81.9 °C | 1.748 V |
| slow | 2 | 5 | 1.3099 V | 97.8 °C | 1.680 V |
| slow | 3 | 2 | 1.3074 V | 101.5 °C | 1.658 V |
| fast | 0 | 28 | 1.2899 V | 101.1 °C | 1.977 V |

For the sweeps that held, the bench gives the further tap fall that would keep the lock point still, 124 to 220 mV over the range, so the diodes cancel a little over half the drift. The model trial `python3 -m hoarlo.bench.temphold` on the two parameter files of each run, with the tables slid by a further fall, gave the results in the following table.

| further fall | slow | fast |
|---|---|---|
| -30 mV | not run | 7 of 8 held |
| -50 mV | 5 of 8 held, least margin 107 mV | 7 of 8 held |
| -100 mV | 6 of 8 held, least margin 163 mV | all held, least margin 616 mV |
| -150, -200 mV | no lock at calibration at 0 °C (modes 0 and 2) | all held, least margin 641 and 643 mV |

A fall of about 0.39 V over the range would hold fast. Slow needs more than the trial can show, because its bands at 105 °C stop rising near 1.6 V and a slid table cannot raise that ceiling (note Gain and reach of the tracking taps).

## 4 Trial with a larger fall

A second generator, run as a trial and not kept in the netlist, gave a fall of about 0.47 V. xmto fed three diode-connected npn13G2 of Nx = 8 on 13 kohm of rppd, the ladder hung from the top of that stack, and an hv NMOS copy of the tail gate pulled about 11 µA from its bottom end. The taps followed the three diodes, and the ladder's flat current set their spacing. The top tap was again 2.200 V at slow and 0 °C. Its taps in the development deck (2026-12-22, schematic, not kept) were 1.614 to 1.117 V on vt0 and 2.211 to 1.738 V on vt3 from 0 to 105 °C at typical, and 1.597 to 1.113 V and 2.200 to 1.741 V at slow.

The trial's runs are listed in the following table (2026-12-22, schematic, model fitted to the schematic for the model bench).

| run | result |
|---|---|
| vco, typical | fmin 1.4870 GHz, fmax 4.3754 GHz, least overlap 4.188%, Kvco deviations +12.30, +7.25, +5.33% |
| vco, slow | fmin 1.2344 GHz, fmax 3.4935 GHz, least overlap 1.990% with 16 pairs under 3%, Kvco deviations -129.7, -142.2, -145.9% |
| model, fast | temp_hold_ok 1, temp_hold_margin_mv 643.7, ring_temp_drift_pct -0.22 to +0.79, bandwidth 2.588 to 2.681 MHz, phase margin 57.11 to 57.18 deg, 9.0 CPU minutes |
| model, slow | stopped, no lock within 6000 reference cycles in the cold start into mode 1 at 105 °C |

A fall of about 0.47 V cancels the drift at vmid at fast, where every sweep held and no lock point moved by more than 0.06 V. At slow the same fall puts the comb at 105 °C too low for the window, so the bands lose their overlap and the loop does not lock at its own temperature. The trial therefore confirms the bounds of note Gain and reach of the tracking taps.

## 5 Status

The generator is kept in the history (commit 07c8dfe, merged without its changes) and is not part of this version. temp_hold_ok stayed 0 at slow and fast, Kvco flatness fell to -51 to -56% at slow and +12.4% at typical, and two duty samples at slow found no operating point, so the flat ladder stays (note Gain and reach of the tracking taps).
