# Oscillator supply pushing at the fast, hot, low-supply crossing

## 1 Failure

At the crossing fast and hot at low supply (ff, 105 °C, vdd 1.14 V, vdda 2.375 V) the push bench gave -128.25 MHz/V for vco_supply_pushing, against the limit of -100 to +100 MHz/V. The 3.2 GHz point lay in band 9 at vctrl 1.2949 V with a Kvco of 453.8 MHz/V (`signoff sim signoff/hoarlo_crossings.toml push --corner fast --at temp=105 --at vdd=1.14 --at vdda=2.375 -j 1`, 2026-12-23, schematic, the same figure as the crossings run). The same bench gave -7.58, -54.72 and -4.85 MHz/V at typical, slow and fast, and -36.04 MHz/V at slow and cold (`--corner slow --at temp=0`), on the same day and circuit.

## 2 Cause

The output device of the tap mirror, xmto, runs at the edge of saturation. Its drain is the top tap, which sits only 0.22 to 0.26 V below vdda at 2.35 to 2.4 V, and at ff and 105 °C the device needs an overdrive of about 0.22 V for its 20 µA, so its saturation voltage (0.231 V) is nearly its whole headroom. The mirror is then far from weak inversion, and its output current follows vdda through its drain voltage. The ladder turns that current into taps that rise with vdda, which acts as a fall of vctrl.

Operating points of copies of the push deck at each case's 3.2 GHz point, with vdda 25 mV either side of nominal, are listed in the following table (copies of the push deck, 2026-12-23, schematic, not kept). The tap slope is the change of the top tap for a volt of vdda, and the last column is the bench's own figure from `signoff sim` on the same day.

| case | top tap | drain voltage of xmto | saturation voltage of xmto | tap slope (V/V) | pushing in the bench (MHz/V) |
|---|---|---|---|---|---|
| fast and hot at low supply | 2.135 V | 0.240 V | 0.231 V | 0.380 | -128.25 |
| slow | 2.111 V | 0.264 V | 0.220 V | 0.176 | -54.72 |
| slow and cold | 2.140 V | 0.235 V | 0.177 V | 0.126 | -36.04 |
| ss with res and cap bcs | 2.070 V | 0.305 V | 0.233 V | 0.101 | -12.02 |
| ff with res and cap wcs | 2.270 V | 0.355 V | 0.177 V | 0.073 | -26.35 |
| typical | 2.202 V | 0.298 V | 0.193 V | 0.058 | -7.58 |
| fast | 2.260 V | 0.365 V | 0.189 V | 0.035 | -4.85 |

The three cases with the steepest taps have the most pushing. A copy of the crossing's deck with the mirror and its filter capacitor on a separate fixed 2.375 V gave +17.7 MHz/V, timed over three periods at every second rising crossing from the 5th to the 29th in 10 ns runs (copy of the push deck, 2026-12-23, schematic, not kept). The taps therefore account for about -146 MHz/V at this crossing and the rest of the circuit for a small positive term, as at typical in note Oscillator supply pushing.

The push bench times three periods from the fifth rising crossing of the differential output after the kick. The operating point leaves that voltage within about 1e-15 V of zero, and the saved waveforms of these runs show one or two rising crossings in the first few picoseconds in some runs and none in others. The window then starts one or two cycles earlier, inside the ring's first periods, which read about 0.1% fast. In the runs of this note that moved single figures by up to 3 MHz, or about 60 MHz/V on the pushing (the copy with the fixed mirror supply gave -41.3 MHz/V in the bench's own window). The figures in the table above were checked against later windows of 10 ns runs and are not affected. The bench now starts its window by the output's swing (note Timing window of the push bench).

## 3 Fix

The mend is taken into the circuit (commit 1cbfa16), and the duty bench gives the oscillator's tap chain start values for the operating points that it lost with it (commit 18ae564, section 4). The mend widens xmtp and xmto from 96 µm to 384 µm (32 fingers, length kept at 4 µm), so that xmto saturates at 0.165 V at this crossing and keeps 56 mV of margin. The wider gates load the mirror's filter four times as much, and the higher gm/Id of the wider mirror turns the filter resistor's noise into more tap current. xrtp is therefore cut from 196 kohm (l = 60 µm) to 59 kohm (l = 18 µm), which keeps the tap noise and the taps' start as they are.

The mirror sizes that were tried are listed in the following table, from copies of the push deck with the hoarlo_vco subcircuit replaced (2026-12-23, schematic, not kept). Every copy ran the bench's own control, so its band search and windows are those of the bench.

| xmtp and xmto, W/L (µm) | tap slope at the crossing (V/V) | saturation voltage at the crossing | pushing at the crossing (MHz/V) |
|---|---|---|---|
| 96/4, present | 0.380 | 0.231 V | -128.25 |
| 192/4 | 0.197 | 0.191 V | |
| 192/2 | 0.145 | 0.164 V | -37.07 |
| 384/2 | 0.107 | 0.148 V | -22.20 |
| 384/4 | 0.101 | 0.165 V | -20.18 |
| 576/4 | 0.077 | 0.154 V | -10.84 |
| 768/4 | 0.067 | 0.149 V | |

The noise at the top varactor tap and the settling of the top tap after vco_en rises are listed in the following table for the present mirror and the trials (copies of the push deck at typical, band 5 at vctrl 1.2114 V, .noise at vg3 and a 12 µs transient from vco_en low without the start kick, 2026-12-23, schematic, not kept). The settling time is the last time the top tap lies more than 10 mV from its final value.

| xmtp and xmto, xrtp | vg3 noise at 10 kHz, 100 kHz, 1 MHz (nV/√Hz) | vg3 noise, 10 kHz to 10 MHz (µV rms) | top tap within 10 mV |
|---|---|---|---|
| 96/4, 196 kohm, present | 1995, 904, 54 | 479 | 7.26 µs |
| 384/4, 85 kohm | 2102, 966, 55 | 508 | 8.07 µs |
| 384/4, 59 kohm, the mend | 2025, 898, 61 | 483 | 7.41 µs |
| 384/2, 147 kohm | 2470, 1324, 71 | 677 | 8.80 µs |
| 384/2, 85 kohm | 2222, 1152, 84 | 606 | 7.52 µs |
| 384/2, 59 kohm | 2109, 1040, 91 | 561 | 7.04 µs |
| 192/2, 196 kohm | | | 7.89 µs |

The filter resistor is the largest single source of vg3 noise in every case, ahead of the tap copy xmtc and the tail diode xmd. The mend keeps the present noise within 1% and settles 0.15 µs later.

## 4 Runs of the mend

The mend was run from the project's checkout at commit ef86a08 with the three devices changed (2026-12-23, schematic). The push bench gave the figures in the following table (`signoff sim signoff/hoarlo.toml push --corner CORNER -j 1`, and signoff/hoarlo_crossings.toml with the `--at` settings of each crossing).

| case | band | vctrl | pushing before | pushing with the mend | Kvco with the mend | CPU time |
|---|---|---|---|---|---|---|
| typical | 5 | 1.2144 V | -7.58 MHz/V | +1.23 MHz/V | 485.35 MHz/V | 13 s |
| slow | 1 | 1.3199 V | -54.72 MHz/V | +4.19 MHz/V | 490.78 MHz/V | 20 s |
| fast | 10 | 1.2413 V | -4.85 MHz/V | -3.48 MHz/V | 452.30 MHz/V | 15 s |
| fast and hot at low supply | 9 | 1.3110 V | -128.25 MHz/V | -20.18 MHz/V | 449.65 MHz/V | 16 s |
| slow and cold | 2 | 1.2045 V | -36.04 MHz/V | -5.46 MHz/V | 512.60 MHz/V | 15 s |

Copies of the push deck at the two crossings whose passives change gave +10.78 MHz/V at ss with res and cap bcs (before -12.02) and -20.83 MHz/V at ff with res and cap wcs (before -26.35). The taps rise by 3 to 19 mV, and each 3.2 GHz point moves up by 2 to 16 mV of vctrl.

The vco bench gave the figures in the following table (`signoff sim signoff/hoarlo.toml vco --corner CORNER -j 1`). The figures before are those of the CI run of commit 98903b3 for the rows and of note vco bench at slow on the eight-instance bias core, section 4, for the Kvco deviations (2026-12-21).

| figure | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (vco_low_edge, at most 1.9) | 1.4863 (1.486) | 1.2238 (1.224) | 1.8064 (1.806) |
| fmax_ghz (vco_high_edge, at least 3.4) | 4.3847 (4.384) | 3.5426 (3.542) | 5.3973 (5.397) |
| least overlap_pct (vco_band_overlap, at least 3) | 4.3698 (4.36) | 3.6671 (3.65) | 5.1116 (5.11) |
| kvco_dev_b00_pct | -5.70 (-5.82) | -3.69 (3.83) | -9.35 (-9.03) |
| kvco_dev_b16_pct | -3.42 (-3.60) | 5.31 (5.80) | 6.87 (6.75) |
| kvco_dev_b31_pct | -4.24 (-4.63) | 6.50 (7.14) | 8.54 (8.36) |
| CPU time | 2.7 min | 4.0 min | 3.1 min |

The duty bench at slow (`signoff sim signoff/hoarlo.toml duty --corner slow -j 1`, 3.3 CPU minutes) ran nine of its ten samples, which gave duty_pct from 48.42% to 52.21%. Sample 1 stopped before its first transient with "Transient op failed, timestep too small", after dynamic gmin stepping, true gmin stepping and source stepping had all failed from the solver's zero start, and the NaN shows first in the bias core. The row output_duty is therefore not measured at slow with the mend.

The operating point exists. The first transient of sample 1, cut from the bench, converges by dynamic gmin stepping when start values are given to the tap chain (ntp, ntpf, ntc, tailg and vt0 to vt3, from the slow operating point of the push deck), and the whole sample deck with those start values gave duty_pct 51.22% at 3.333 GHz in band 0 (copies of the sample deck, slow, seed 1, 2026-12-23, schematic, not kept). Without start values the same cut deck converged with the present mirror, with 576/4, 768/4 and 384/2 mirrors and with a 192/2 mirror, and failed with 384/4 mirrors at every xrtp tried (59, 85 and 196 kohm). The failure follows the solver's path rather than a property of the sizes, as in notes Duty bench samples without an operating point on the diode taps and Operating point of duty seed 11 at slow, so no size was chosen for the solver's sake.

The mend is taken. Without start values on the tap chain the duty bench with the mend also lost sample 6 at fast the same way, and ran all ten samples only at typical. The duty bench now gives .nodeset start values to ntp and ntpf (vdda less 0.72 V), ntc (0.36 V), tailg (0.93 V) and vt0 to vt3 (1.51, 1.71, 1.90 and 2.15 V), from operating points of its deck at typical, slow and fast. Sample 1 at slow then converges by dynamic gmin stepping in each of its three transient runs, and sample 6 at fast by source stepping in each of its four. All ten samples ran at every corner, with the results in the following table (`signoff sim signoff/hoarlo.toml duty --corner CORNER -j 1`, commit 18ae564, 2026-12-23, schematic). The other samples give the figures of the same runs without the start values, with duty figures at most 0.0002 points apart.

| corner | output_duty, 10 samples | sample that needed the start values | CPU time |
|---|---|---|---|
| typical | 48.83 to 51.52% | | 3.4 min |
| slow | 48.42 to 52.21% | 1, 51.22% | 3.2 min |
| fast | 48.99 to 51.27% | 6, 48.99% | 4.8 min |

The push bench with the mend and its present window gave -20.20 MHz/V at this crossing (note Timing window of the push bench, section 4), and vco_supply_pushing is met there.
