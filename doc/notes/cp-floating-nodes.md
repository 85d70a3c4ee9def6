# Floating nodes of the pump and the lost operating points

## 1 Failure

With the bias core of eight unit HBT instances a side, two decks lost their operating point (schematic, 2026-12-21). At fast, the cp bench's dc sweep with up held on failed at its first point (vctrl 0.5 V) after dynamic and true gmin stepping, source stepping and the transient operating point, with "trouble with xbias.xq1a", and the bench ran past its time-out. At slow, the spur bench's lock deck fell back to ngspice's transient operating point, which does not hold the .ic on vctrl, and vctrl started at 0.630 V against 1.3238 V.

## 2 Cause

Three nodes of hoarlo_cp have no DC path but the leakage of off transistors while the preset is off. They are pe0 and pt, the tail of the preset buffer between its enable switch xmpe, its current source xmpt and its input pair, and n4, the midpoint of the tap-select stack whose two switches are both off at code 00. Every other code leaves the midpoint of another stack floating in the same way.

In the cp deck at fast (up on, vctrl 0.5 V), dynamic gmin stepping reached 1e-12 S and then failed on its last step, where the shunt on every node is removed. With 1e-12 S left on every node (gshunt) the operating point converged, and against the solution without it pe0 moved by 1.34 V, pt by 0.71 V and n4 by 0.48 V. No other node moved by more than 4 mV. With every node set from that solution by .nodeset, the same deck converged in a few iterations, so the solution itself is well defined. Only the path to it through the floating nodes fails. Which deck fails depends on the path, which is why the earlier bias core passed and start values on the bias block helped one sweep but not the next. The node named in the message is not the one at fault.

## 3 Fix

Each tap-select midpoint is tied back to its own tap by a third switch whenever the switch on the vtap side is off (xmsl3, xmsh3, xmsm5, xmsm6). No path from a tap to vtap is added, and at every code each midpoint is held either by vtap or by its tap. Two small NMOS (xmpz0, xmpz1) hold pe0 and pt at vss while the preset is off. Both sit on qbp, so they are off while the preset runs. The bias core is unchanged.

## 4 Verification

The runs are listed in the following table (schematic, 2026-12-22).

| run | before | after |
|---|---|---|
| cp deck at fast, op at vctrl 0.5 V, both off, up on and dn on | fails (both off, up on) | converges in each state |
| cp bench at fast (`signoff sim signoff/hoarlo.toml cp --corner fast`) | operating point lost | all three sweeps run, charge_skew_ps -2.92, pulse_margin_ps 146.8, idda_ua 578.8, 4.5 CPU minutes |
| spur lock deck at slow (band 1, vctrl 1.3238 V, code 15), initial transient solution | transient op, vctrl 0.630 V | dynamic gmin stepping, vctrl 1.32376 V |

The cp, spur and power benches were then run on the committed pump at each corner named below (`signoff sim signoff/hoarlo.toml BENCH --corner CORNER -j 1`, schematic, 2026-12-22). Every operating point converged without the transient fallback, and the results are listed in the following table.

| bench, corner | figures | CPU minutes |
|---|---|---|
| cp, typical | charge_skew_ps 1.18, pulse_margin_ps 276.3, idda_ua 494.9, icp_match_window_pct 1.83 | 4.1 |
| cp, slow | charge_skew_ps 5.89, pulse_margin_ps 373.4, idda_ua 418.0, icp_match_window_pct 3.91 | 3.9 |
| cp, fast | charge_skew_ps -2.92, pulse_margin_ps 146.8, idda_ua 578.8, icp_match_window_pct 2.33 | 4.5 |
| spur, slow | spur_dbc -74.48 (band 1, vlock 1.3238 V, code 15, four lock runs) | 9.2 |
| spur, typical | spur_dbc -72.21 (band 5, vlock 1.2190 V, code 15, four lock runs) | 8.1 |
| power, typical | total_mw 37.67 (idda 14.754 mA) | 7.7 |

The cp figures are those of the earlier bias core in the same bench to within the printed digits (1.2, 6.1 and -2.9 ps, 276, 373 and 147 ps, 495, 418 and 579 µA), and the power figure is that of the earlier design (37.6 mW). The preset step itself was not run again. On enable, the preset tail now starts from vss.
