# Charge skew of the pump with CMOS switch drives

## 1 Failure

The pump with the CMOS switch drives (see the note on the pump's switch drive) gave a charge skew of -28.3 ps at typical and -36.6 ps at fast in the cp bench, against a limit of ±20 ps. dn delivers 26 to 37 ps more charge-time than up for pulses of 0.5 ns and more.

## 2 Cause

The cause was isolated in a private copy of the cp bench that keeps its pulses, supplies and loads and leaves out the dc sweeps. It reproduces the bench's skew per pulse width to within 0.3 ps at every corner and runs in about 80 s. The charge through each switch was read with 0 V meters, and dump was then forced to vctrl by an ideal source to separate its swing from the rest. The skew per pulse width is listed in the following table (ps, up less dn).

| corner, case | 300 | 500 | 700 | 1000 |
|---|---|---|---|---|
| typical, pump as it is | -8.6 | -25.8 | -28.4 | -28.0 |
| typical, dump forced to vctrl | -12.6 | -18.4 | -18.6 | -19.6 |
| fast, pump as it is | -31.9 | -36.6 | -31.3 | -29.2 |
| fast, dump forced to vctrl | -15.6 | -15.4 | -15.8 | -15.4 |
| slow, pump as it is | 8.5 | 0.4 | -4.8 | -9.6 |
| slow, dump forced to vctrl | -2.4 | -11.2 | -17.1 | -21.3 |

Both parts of the skew come from the capacitance of ndn. All 63 unit cascodes of the dn DAC have their drains on ndn, whereas nup carries only the 25 cascodes of 2 µm of the up mirror. With dump held 20 mV above or below vctrl, the dn charge of a pulse moves by 0.111 fC/mV (1.07 ps/mV) and the up charge by 0.019 fC/mV (0.18 ps/mV), so ndn trades about 110 fF worth of charge with vctrl at a changeover and nup about 19 fF.

The first part is the dump swing. The dump amplifier does not bring dump back to vctrl within the 4 ns slot, so dump sits up to 15 mV off vctrl when a dn pulse starts and has moved by 45 to 64 mV when it ends (typical). This part is -21 ps at fast, -7 to -10 ps at typical and +12 ps at slow for pulses of 0.5 ns and more.

The second part remains with dump forced to vctrl. The dn NMOS pair conducts only with its gate near 2.0 V of the 2.5 V swing, so at turn-on both dn switches are off for a while and the dn source pulls ndn down by 55 mV (typical). This charge is then drawn from vctrl. dn delivers 6.3 to 7.3 fC more than its static current over its 50% current window, while up delivers 3.0 to 3.1 fC more.

Three other candidates were ruled out. The t and c outputs of the two steer copies give the same mean mid-rail crossing to within 1 ps at both edges. Switch widths of 2 µm and 8 µm on the dn pair move the dn charge of a 500 ps pulse by about 1 fC at most, so channel charge and overlap feedthrough are small. Other capacitors on the dump amplifier (Miller capacitor of 13 and 18 µm, load capacitor of 8, 40 and 52 µm) either let dump ring past vctrl or slow its return, and none brought the typical skew within ±20 ps at every width.

## 3 Fix

The 63 unit cascode drains now sit on a node ndac behind one hv NMOS cascode (40 µm), so ndn carries only that device's drain and the two switches. Its gate giso is one Vgs above 0.5 V at the code 25 density, made by 5 µA from pbias into a 2 µm diode over 100 kΩ of rppd, and bypassed with cap_cmim. The skew then no longer depends on the pulse width or on dump, and the turn-on gap of the dn pair is left as a nearly flat -14 to -31 ps (slow the most).

The gap is removed by 38 fF of cap_cmim (5 µm square) on gdc alone. It delays the turn-off of the dn dump switch by about 46 ps (typical), so the dn pair makes before it breaks. The extra load also slows the rise of gdc at the end of a pulse, which only delays the return of the dn current to dump.

The results of the cp bench on this pump (bench cp at typical, slow and fast, 2026-12-21, schematic, run on a private copy of hoarlo_cp.spice equal to the one now in spice/) are listed in the following table, with the pump before the change in parentheses.

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| charge_skew_ps | 1.2 (-28.3) | 6.1 (-9.5) | -2.9 (-36.6) | within ±20 |
| min_pulse_ps | 224 (224) | 325 (325) | 223 (223) | |
| reset_width_ps | 500 (500) | 699 (699) | 369 (369) | |
| pulse_margin_ps | 276 (276) | 373 (373) | 147 (147) | at least 100 |
| up_stretch_ps, dn_stretch_ps | 278, 279 (277, 303) | 358, 352 (358, 357) | 220, 222 (220, 257) | |
| icp_up_ua, icp_dn_ua | 105.2, 104.0 (105.2, 104.4) | 92.3, 91.3 (92.3, 91.7) | 120.1, 118.6 (120.1, 119.0) | |
| icp_match_pct | 1.13 (0.95) | 1.07 (0.83) | 1.31 (1.17) | 5 |
| icp_match_window_pct | 1.83 (1.66) | 3.94 (4.36) | 2.33 (2.11) | 5 |
| icp_flat_pct | 0.01 (0.09) | 0.07 (0.06) | 0.01 (0.10) | 5 |
| icp_window_pct | 0.92 (0.86) | 2.44 (2.41) | 0.82 (0.72) | 10 |
| leak_na_low, leak_na_high | 0.0004, 0.0010 (same) | 0.033, 0.019 (same) | 0.0036, 0.0011 (same) | |
| idda_ua | 495 (489) | 418 (413) | 579 (571) | 600 |
| iddd_ua | -6.7 (-6.7) | -4.9 (-4.9) | -8.4 (-8.4) | |
| ngspice time of the run (s) | 222 (230) | 236 (242) | 203 (214) | |

The skew per pulse width of the same runs is listed in the following table.

| pulse (ps) | 300 | 500 | 700 | 1000 |
|---|---|---|---|---|
| typical | 0.4 | -1.0 | 0.7 | 1.2 |
| slow | 4.6 | 6.1 | 3.2 | 4.0 |
| fast | -2.9 | -1.1 | -0.2 | 0.2 |

The dn current at vmid is 0.4 µA lower than before, because the unit cascodes now work into 0.5 V, so the match at vmid is 0.14 to 0.24% worse and the match over the window is 0.2% worse at typical and fast and 0.4% better at slow. The vdda current rises by 5 to 8 µA and leaves 21 µA of margin at fast. The run times are ngspice's elapsed times of single-threaded runs while other simulations shared the machine. The dump swing itself is unchanged and is now harmless to the charge, and the spur and loop benches were run on this pump afterwards (README, section 2).
