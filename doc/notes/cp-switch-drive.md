# Switch drive of the charge pump

## 1 Design

The up and dn switch pairs of hoarlo_cp are driven by two copies of one cell (steer), so both pairs change over on the same edge polarity of the same circuit. Each copy takes the cp_en-gated input (sg13g2_and2_1) and gives a true output t, high while the input is high, and a complement c. Both swing rail to rail on vdda. The up pair takes c on the output PMOS and t on the dump PMOS, and the dn pair takes t on the output NMOS and c on the dump NMOS. An idle switch therefore has its gate at vdda (up) or at vss (dn), and the off pump does not leak at either window end.

The cell is a latch level shifter followed by two matched paths. The pull-downs are lv NMOS (4 µm) with the full vddd on their gates, under hv NMOS cascodes (8 µm) whose gate vcas sits one hv Vgs above vddd, so the lv drains stay near vddd. The latch PMOS are 3 µm. Node a falls as soon as the input rises, and both paths start from it. The complement path is three inverters, and the true path is a pass gate and two inverters, so both have one stage of delay at the start. Cross-coupled keepers hold the last two stage pairs crossing near mid-rail. The output stage is 8 µm PMOS and 4 µm NMOS, and all four switches are 4 µm, so both cells see the same load.

The cascode gates vcn and vcp carry the drain capacitance of all 63 unit cascodes of each side. They are bypassed with cap_cmim (36 µm square on vcn, 26 µm square on vcp), because the dump node swings by up to 0.3 V while one side is on and moved the dn current through them.

The drive cells draw no static current. vcas is made by a 5 µA mirror from pbias into a diode-connected hv NMOS whose source is vddd, so that current returns into vddd and the pump's vddd current reads negative when idle.

## 2 Failures met

### 2.1 hv pull-downs driven from vddd

The first cell had hv NMOS pull-downs of 8 µm and then 16 µm with their gates on vddd. An hv NMOS with vddd on its gate carries 28 µA/µm at slow and 53 µA/µm at typical (operating point of one device), while the hv PMOS of the latch carries 70 and 108 µA/µm with vdda across it. Node a needed about 350 ps to reach mid-rail, and no pulse under 500 ps passed at slow (private pulse deck, slow and typical, schematic, 2026-12-20). The lv pull-downs under hv cascodes replaced them.

### 2.2 Two-stage drive

With two stages in place of three, the pass gate drove the 12 µm output stage from node a. The slow corner then lost the 300 ps pulse, and up gave 10 fC more than dn for a 500 ps pulse (private pulse deck, slow, schematic, 2026-12-20). The third stage was restored.

### 2.3 Operating points of the bench

With this pump in the cp bench, an operating point does not converge whenever the last solution is far away: dynamic and true gmin stepping and source stepping fail, and the transient operating point stops with "timestep too small". This was seen for single operating points at vdda - 0.5 V after one at 0.5 V, for a dc sweep started after a transient, and for code 1 and code 63 with dn on, at typical and fast. The first point of a new dc sweep starts from scratch, and at the fast corner it failed in the delta-Vbe core ("trouble with xbias.xq1") with the default iteration limits, with KLU, with nodesets on the core and with the bias block placed after the pump. The bench now runs three dc sweeps first, with the dc iteration limits raised (itl1 = 1000, itl2 = 500), and its transient after a reset. With itl1 = 300 the third sweep still failed at fast. The end codes are no longer measured (section 4).

### 2.4 Charge read on a forced node

With vctrl held by an ideal source alone, the switch edges put large, short currents into the meter. The charge-time of a slot then moved by up to 12 ps, and the reset width by 27 ps, between a 0.2 ns and a 20 ps time-step limit (cp bench, typical, schematic, 2026-12-20). vctrl is now held through 25 Ω and 20 pF, the charge of a slot is the meter's integral plus the change of charge on the capacitor, and the transient runs with a 20 ps step limit. A 50 ps limit still moved the skew by 3 ps and the reset width by 16 ps against 20 ps.

## 3 Results

The cp bench drives up and dn from sources behind 200 Ω through sg13g2_buf_2 with the 8 fF wire of hoarlo_pfd, and pulses each side with 100 to 1000 ps at code 25 and vmid. The charge-time of a pulse is its charge in its 4 ns slot over the static current of its side, and the skew is up less dn, each less its own width at the pin. A pulse passes when both sides deliver at least half its width. The reset width is that of hoarlo_pfd in the same bench at zero phase error, loaded by the pump's input gate. The results of the cp bench on 2026-12-20 (schematic, runs cp_c3_typical, cp_c3_slow and cp_fin_fast of the same deck and pump) are listed in the following table.

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| charge_skew_ps, worst of 0.3 to 1 ns, signed | -28.3 | -9.5 | -36.6 | within ±20 |
| min_pulse_ps, shortest passed | 224 | 325 | 223 | |
| reset_width_ps | 500 | 699 | 369 | |
| pulse_margin_ps, reset width less shortest pulse | 276 | 373 | 147 | at least 100 |
| up_stretch_ps, 500 ps pulse | 277 | 358 | 220 | |
| dn_stretch_ps, 500 ps pulse | 303 | 357 | 257 | |
| icp_up_ua, icp_dn_ua at vmid | 105.2, 104.4 | 92.3, 91.7 | 120.1, 119.0 | |
| icp_match_pct, vmid ± 0.3 V | 0.95 | 0.83 | 1.17 | 5 |
| icp_match_window_pct, 0.5 V to vdda - 0.5 V | 1.66 | 4.36 | 2.11 | 5 |
| icp_flat_pct, vmid ± 0.3 V | 0.09 | 0.06 | 0.10 | 5 |
| icp_window_pct | 0.86 | 2.41 | 0.72 | 10 |
| leak_na_low, leak_na_high | 0.0004, 0.0010 | 0.033, 0.019 | 0.0036, 0.0011 | |
| idda_ua, idle at code 25 | 489 | 413 | 571 | 600 |
| iddd_ua, idle | -6.7 | -4.9 | -8.4 | |
| CPU time of the run (s) | 230 | 242 | 214 | |

The skew per pulse width is listed in the following table (same runs).

| pulse (ps) | 300 | 500 | 700 | 1000 |
|---|---|---|---|---|
| typical | -8.6 | -25.7 | -28.3 | -27.8 |
| slow | 8.6 | 0.5 | -4.7 | -9.5 |
| fast | -32.0 | -36.6 | -31.4 | -29.3 |

The current-mode drive gave 82 ps at typical and 177 ps at slow (note on the steering drive, slow from a shortened bench). The skew now stays within 10 ps at slow, but at typical and fast dn delivers 26 to 37 ps more charge-time than up for pulses of 0.5 ns and more, which is over the limit. Every pulse from 225 ps at typical and fast and from 325 ps at slow passes, and the detector's reset pulse is longer than that at every corner, so the reset delay of hoarlo_pfd is left as it is. The pump's vdda current fell from 1480 µA to 489 µA at typical. The CPU times were taken while other simulations shared the machine.

In lock, up and dn are on together for about the reset width, and the static phase is far smaller than the skew of separate pulses. The spur bench on this pump at typical (2026-12-20, schematic, 544 CPU s) gives a reference spur of -69.1 dBc and a static phase of 0.3 ps at pump code 14 (vlock 1.304 V, Kvco 500.3 MHz/V). The current-mode drive gave -83.9 dBc and -66 ps in the same bench. Whether the swing of the dump node, which stays still while both sides are on, makes the difference has not been checked.

## 4 Open items

The remaining skew at typical and fast was a nearly constant offset for pulses of 0.5 ns and more. Its cause, the capacitance of ndn, and the fix (an isolation cascode under the dn switches and a load on gdc) are given in the note on the charge skew of the pump, and the pump in spice/ now carries that fix. The replica branch whose amplifier sets the up source from the present vctrl is now built (note on the replica amplifier of the pump). The cp bench no longer measures code 1 and code 63 (section 2.3), or the preset settling into the filter, which needed a second pump and filter in the deck and about 40% more run time. It measures the match at code 12 with both sides on. The dump node still swings while one side is on, because the dump amplifier cannot follow a step of Icp within a pulse. The bench takes 214 to 242 s of CPU a corner, about half of it in the three dc sweeps that start from scratch.
