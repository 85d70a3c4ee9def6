# Bias reference spread under mismatch

## 1 Failure

Under mismatch the reference vbg spreads far more than its temperature drift. The operating point of the bias with seven diode loads (schematic, seeds 1 to 20) gives the spread in the table below.

| corner | vbg mean | vbg sigma | vbg range | ready low at the corner supply |
|---|---|---|---|---|
| typical | 1.203 V | 38 mV | 1.151 to 1.320 V | 0 of 20 |
| slow | 1.212 V | 49 mV | 1.146 to 1.360 V | 2 of 20 |
| fast | 1.198 V | 35 mV | 1.149 to 1.305 V | 0 of 20 |

The bias bench at slow with samples 1 to 10 gives ready_vdda_v of 2.084 to 2.225 V and ib_compliance_pct of up to 11.3 %.

## 2 Cause

The kit draws the area of every npn13G2 instance with a sigma of 10 %, whatever its Nx. The core pair (one instance of Nx = 1 against one of Nx = 8) and the Vbe multiplier of the reference branch each take one draw, so the PTAT term and the Vbe term of vbg move by several millivolts each. The vdda monitor compares a divided vdda with vbg, so its threshold moves with vbg, and at slow a high vbg holds ready low at 2.375 V.

## 3 Fix

Each side of the core is now eight separate instances: eight unit transistors (Nx = 1) in the diode branch against eight of Nx = 8 in the emitter-degenerated branch. The area ratio stays 8, so the PTAT current is unchanged, and each side averages eight area errors. The Vbe multiplier of the reference branch is still one instance, because splitting it would move the flat point and call for a new trim of R2.

The operating point of the bias with seven diode loads, with the kit's mismatch libraries and the vdda monitor's rising trip found by a DC sweep of vdda, gives the results in the following table (schematic, slow corner, 2026-12-21).

| core | seeds | vbg sigma | vbg range | rising trip, largest | ready low at 2.375 V |
|---|---|---|---|---|---|
| one instance against one | 1 to 20 | 49.8 mV | 1.146 to 1.360 V | 2.525 V | 2 of 20 |
| eight against eight | 1 to 20 | 19.6 mV | 1.164 to 1.237 V | 2.297 V | 0 of 20 |
| eight against eight | 21 to 40 | 13.5 mV | 1.187 to 1.246 V | 2.323 V | 0 of 20 |

With mismatch on one group of devices at a time (eight against eight, seeds 1 to 12), the HBTs give a vbg sigma of 10.2 mV, the MOS devices 3.5 mV and the resistors 1.6 mV. Sixteen instances against sixteen gave 10.2 mV (seeds 1 to 20) but were not kept. Every HBT added to the core adds to the cost and to the operating-point search of the whole-loop decks, and eight against eight already leaves the rising trip at slow about four of its sigmas (34 mV in these runs) below the supply.

The nominal outputs of the bias bench before and after the change are listed in the following table (`signoff sim signoff/hoarlo.toml bias --corner CORNER`, schematic, 2026-12-21). The larger core capacitance slows the start, so ready rises later, and the supply current grows by the 5 µA of the filter's gate line (note vbg kick at the ready trip).

| figure | typical | slow | fast |
|---|---|---|---|
| vbg_v | 1.2018 to 1.2005 | 1.2100 to 1.2082 | 1.1961 to 1.1951 |
| ib_mean_ua | 49.93 to 49.87 | 45.05 to 44.98 | 55.39 to 55.35 |
| idda_ua | 414.2 to 419.0 | 380.2 to 385.6 | 458.6 to 463.6 |
| ready_delay_vdda_first_us | 0.330 to 0.385 | 0.350 to 0.435 | 0.285 to 0.320 |
| ready_delay_vddd_first_us | 0.145 to 0.165 | 0.195 to 0.230 | 0.075 to 0.085 |
| ready_vdda_rise_v | 2.2417 to 2.2402 | 2.2532 to 2.2509 | 2.2319 to 2.2311 |

## 4 Verification

The bias bench now runs 10 fixed-seed mismatch samples at each corner (rows bias_ready and bias_ready_kick). Its results are given in the following table (`signoff sim signoff/hoarlo.toml bias --corner CORNER --samples 10`, schematic, 2026-12-21). Three samples stopped in the solver and give no figures (note Bias bench stops in mismatch samples).

| corner | samples run | ready low | vbg range | vbg sigma | rising trip | falling trip |
|---|---|---|---|---|---|---|
| typical | 8 of 10 | 0 | 1.1913 to 1.2123 V | 7.4 mV | 2.221 to 2.264 V | 2.172 to 2.215 V |
| slow | 10 of 10 | 0 | 1.1968 to 1.2225 V | 9.3 mV | 2.230 to 2.279 V | 2.185 to 2.233 V |
| fast | 9 of 10 | 0 | 1.1863 to 1.2062 V | 7.3 mV | 2.212 to 2.253 V | 2.163 to 2.204 V |

At slow the highest rising trip lies 96 mV below the 2.375 V supply. The bench's vbg sigma is lower than that of the operating-point runs above, which draw from other seeds, and ten samples give the sigma only to about a quarter of its value.
