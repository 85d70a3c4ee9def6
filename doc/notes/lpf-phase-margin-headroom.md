# Phase-margin headroom of the loop filter

## 1 Failure

The model bench gave a phase margin after trim of 57.60 to 57.64 deg at typical, 57.28 to 57.59 deg at slow and 56.92 to 57.15 deg at fast (clean-clone CI run of commit 491fec8, bench model, 2026-12-22, model fitted to the schematic). The limit is 55 deg. Those figures left out the loop's own delay and took the pump code that the trim chooses at the design taps. With the delays measured in section 2 and the same run's codes, gains and lock points, the loop equations give 56.43 to 56.69 deg at typical, 55.72 to 56.56 deg at slow and 55.99 to 56.30 deg at fast, so less than 2 deg was left above the limit.

## 2 Cause

The filter had R = 12.1 kΩ, C1 = 30.7 pF and a drawn C2 of 2.36 pF. The ring's varactors and the vctrl wire add to C2, so 1 + C1/C2 seen from vctrl was 11.3 to 12.1 over the lock points of that run, and no crossover of a type-2 third-order loop can then give more than 56.8 to 57.9 deg. The loop already sat near that ceiling.

The varactor load was read from the model bench's filter deck with hoarlo_lpf left out (op and AC at 1 and 3 MHz, the varactor replica of the spur bench and the 38 fF vctrl wire, schematic, 2026-12-22). It falls as vctrl rises, as listed in the following table.

| vctrl | typical | slow | fast |
|---|---|---|---|
| 0.90 V | 0.641 pF | 0.624 pF | 0.679 pF |
| 1.10 V | 0.557 pF | 0.552 pF | 0.590 pF |
| 1.25 V | 0.496 pF | 0.495 pF | 0.521 pF |
| 1.40 V | 0.437 pF | 0.444 pF | 0.458 pF |
| 1.60 V | 0.357 pF | 0.380 pF | 0.377 pF |

The loop's delay is the divider's (ring edge to fb_clk) and the detector-to-pump delay, which the model bench now measures (doc/model.md, section 9). The pump's path from up and dn through its level shifters and steering drives is the larger part. The delays are listed in the following table, with their cost at a 1.6 MHz crossover.

| corner | divider | detector to pump | total | cost at 1.6 MHz |
|---|---|---|---|---|
| typical | 654 ps | 892 ps | 1.55 ns | 0.89 deg |
| slow | 908 ps | 1244 ps | 2.15 ns | 1.24 deg |
| fast | 496 ps | 691 ps | 1.19 ns | 0.68 deg |

The preset taps also move the trim. They measure 0.896, 1.237 and 1.579 V at typical, 0.889, 1.228 and 1.567 V at slow and 0.896, 1.236 and 1.578 V at fast. Δcount is then 2.2 to 3.1% lower than at the design taps of 0.90 and 1.60 V, and the code rises by one step in two of the four modes at every corner.

## 3 Fix

C2 is now 1.00 pF drawn. With the varactor load of section 2 at 0.90 V, the lowest preset tap and the largest load, 1 + C1/C2 stays at 18.5 or more at every corner, a ceiling of 63.8 deg. At the lock points it is about 21, a ceiling near 66 deg. The largest drawn C2 that keeps 16 at fast is 1.29 pF.

C1 stays at 30.7 pF (four cap_cmim of 71.48 µm, under the 5625 µm² limit of one device). The preset drives the top plate of C1 as well, so a larger C1 would lengthen the preset settling of the relock.

R is now 12.5 kΩ (rppd, 2 µm by 97.4 µm). It was first set on paper, from the loop equations on the per-mode gains, pump currents and lock points of the run of section 1, with each corner's R and C scaled as its filter fit, the varactor load at each mode's lock point, the delays of section 2 and the codes of the design taps. Those figures are listed in the following table.

| R | bandwidth, all modes and corners | mean | least margin |
|---|---|---|---|
| 12.5 kΩ | 2.25 to 2.65 MHz | 2.41 MHz | 63.0 deg |
| 13.0 kΩ | 2.33 to 2.75 MHz | 2.51 MHz | 63.4 deg |
| 13.5 kΩ | 2.42 to 2.85 MHz | 2.61 MHz | 63.6 deg |

The model bench with 13.0 kΩ gave 2.40 to 2.77 MHz, a mean of 2.61 MHz, and 64.00 to 64.95 deg (section 4). The measured taps raise the code in half of the modes, which the paper figures left out. The same loop equations on the figures of those three runs give a mean of 2.51 MHz and at least 63.6 deg with 12.5 kΩ, so R was lowered to it and the trim constant needs no change. The smaller C2 raises the ripple on vctrl. The reference spur rose by 5.4 to 9.1 dB, to -60.66 dBc at worst, which is still more than 25 dB inside the limit of -35 dBc.

The bench's loop figures now take the delay as exp(-s·τ) in the open loop and the code that the trim law gives at the taps measured at the corner (doc/model.md, section 9).

## 4 Results

The runs of the filter as drawn (R = 12.5 kΩ, C1 = 30.7 pF, C2 = 1.00 pF) are listed in the following table (2026-12-22, schematic, model fitted in the same run). Each ran as `signoff sim signoff/hoarlo.toml BENCH --corner CORNER -j 1`, and the CPU minutes are those of the whole command.

| bench, corner | figures | CPU minutes |
|---|---|---|
| model, typical | bandwidth 2.473, 2.453, 2.395 and 2.438 MHz, margin 64.74, 64.72, 64.66 and 64.71 deg (modes 0 to 3), codes 22, 19, 15 and 14 at the measured taps (22, 18, 15 and 13 in the model's run), jitter 3.63 ps (estimate) | 6.6 |
| model, slow | bandwidth 2.311, 2.514, 2.534 and 2.518 MHz, margin 65.00, 64.90, 64.88 and 64.89 deg, codes 21, 17, 16 and 14 (21, 17, 15 and 13) | 7.5 |
| model, fast | bandwidth 2.622, 2.587, 2.677 and 2.669 MHz, margin 63.73, 63.66, 63.83 and 63.81 deg, codes 25, 22, 18 and 16 (25, 21, 18 and 15) | 8.1 |
| spur, typical | -61.32 dBc (-66.76 dBc in the run of section 1) | 2.7 |
| spur, slow | -68.32 dBc (-74.81 dBc) | 3.8 |
| spur, fast | -60.66 dBc (-69.72 dBc) | 3.9 |

Every mode and corner keeps at least 63.66 deg of margin with the delays and the measured taps, against 55 deg, and 2.31 to 2.68 MHz of bandwidth, with a mean of 2.52 MHz, against 1.9 to 3.1 MHz. The fitted filter at vmid is R = 12.50, 13.99 and 11.19 kΩ, C1 = 30.75, 33.82 and 27.69 pF and C2 with the varactors 1.468, 1.571 and 1.391 pF (typical, slow, fast), so 1 + C1/C2 is 21.9, 22.5 and 20.9 there. The cold start (16.98 to 17.76 µs) and the relock (1.02 to 1.80 µs) are as before.

The temperature hold still misses at slow and fast. The same sweeps lose lock at the same temperatures as before, for the reason of note Lock lost across the temperature range.

The runs with R = 13.0 kΩ and the same C1 and C2 are listed in the following table (2026-12-22, schematic).

| bench, corner | figures | CPU minutes |
|---|---|---|
| model, typical | bandwidth 2.482 to 2.564 MHz, margin 64.83 to 64.87 deg | 6.7 |
| model, slow | bandwidth 2.401 to 2.635 MHz, margin 64.72 to 64.95 deg | 7.6 |
| model, fast | bandwidth 2.675 to 2.769 MHz, margin 64.00 to 64.12 deg | 8.2 |
| spur, typical | -61.27 dBc | 3.0 |
| spur, slow | -68.32 dBc | 4.0 |

The loop bench was not run on the new filter. Its settling run and short run use hoarlo_lpf through the top level, so lock_typical, lock_every_corner and model_agreement must be run again.
