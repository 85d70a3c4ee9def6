# Operating point of the cp bench at the slow and cold crossing

## 1 Failure

At the slow and cold crossing (ss, 0 °C, 1.14 V and 2.375 V, res, cap and hbt wcs) the cp bench gave no figure for pump_charge_skew, pump_pulse_margin, pump_match or pump_vdda_current. The sweeps with both sides off and with up on converged. The sweep with dn on and the code-12 sweep with both sides on failed at their first point (vctrl 0.5 V) after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, with "trouble with xbias.xq1a". The run took 584 CPU seconds (`make -j6 crossings`, 2026-12-23, schematic), and a second run of the same bench failed in the same two sweeps (`signoff sim benches/hoarlo_crossings.toml cp --corner slow --at temp=0 -j 1`, 7.0 CPU minutes, 2026-12-23, schematic).

## 2 Cause

The circuit has a solution there. A dc sweep with dn on from vctrl 1.25 V down to 0.5 V converged at every point and gave 92.56 µA of dn current at 0.5 V with the bias core running (na 0.696 V, vbg 1.206 V). The failure is on the solver's path from its zero start.

The diagnosis ran on the first point of the dn sweep, copied out of the signoff run folder with the kit's start-up file and run in plain ngspice (2026-12-23, schematic). The runs are listed in the following table.

| run | result |
|---|---|
| plain Newton start, with invalid-operation traps | node voltages near 3.9e8 V in an early iterate, then NaN in the kit's PSP model, so gmin stepping follows at every corner |
| .nodeset on every node from the solution above | converges by plain Newton in 14 iterations |
| .nodeset on every node from the solution at typical or at fast | NaN in the plain Newton start |
| .nodeset on the bias block from the solution with both sides off | fails as before |
| dynamic gmin stepping, ngdebug | converges down to 1.3499e-7 S and fails at every smaller value |
| the same with itl1 and itl2 at 3000 | fails at the same value |
| invalid-operation traps armed at 1.3491e-7 S | no NaN, so the stop is a turning point of the path |
| shunt of 1.36e-7 S on every node (gshunt) | bias core near its zero-current state (ne2 2.8 mV against 49.8 mV, na 0.580 V), vdda monitor reading low |
| bias block alone with diode loads, gmin stepping | converges |
| pump with vbg and ib_cp from ideal sources (diagnosis only), dn on, gmin stepping | converges |
| hysteresis device of the vdda monitor disabled (diagnosis only) | fails at the same gmin |
| first point at vctrl 1.875 V, dn on and code 12 with both on | converges after dynamic gmin stepping |

The plain Newton start never converges in this deck, so every first point is found by dynamic gmin stepping, and gmin stepping drops the .nodeset values after its first step. On its path the shunt holds the bias core close to its zero-current state until about 1.35e-7 S, where the core must start. The solver has to take that step for the bias and the pump together. With dn on at 0.5 V the dn side sits at the bottom of its compliance (ndac 0.46 V) and the dump amplifier's NMOS pair is off (its tail at 0 V), and the step was not taken. From vdda - 0.5 V it was. Start values on the bias block, as in the vco, duty, push and power decks, do not help here, because they are gone before the core starts. No device leaves its region in the solution itself.

## 3 Fix

The bench's two sweeps with dn on (dn on at code 25, both on at code 12) now start at vdda - 0.5 V and run down to 0.5 V in the same 25 mV and 125 mV steps. Their points are read by value, so every figure is taken at the same vctrl as before. No circuit and no solver setting was changed.

## 4 Verification

The bench was run once at each corner below with the change (`signoff sim signoff/hoarlo.toml cp --corner CORNER -j 1` for the sign-off corners and `signoff sim benches/hoarlo_crossings.toml cp ...` for the crossings, 2026-12-23, schematic, circuits of commit 46abda7). Every operating point converged by dynamic gmin stepping, with no failed stepping and no transient fallback. The figures are listed in the following table, with those of the runs before the change.

| corner | charge_skew_ps | pulse_margin_ps | match_pct | idda_ua | before | CPU minutes |
|---|---|---|---|---|---|---|
| typical | 3.13 | 276 | 0.36 | 477 | 3.13, 276, 0.36, 477 | 2.2 |
| slow | -8.65 | 373 | 0.35 | 401 | -8.65, 373, 0.35, 401 | 2.2 |
| fast | 5.67 | 147 | 0.43 | 560 | 5.67, 147, 0.43, 560 | 1.9 |
| slow and cold (--corner slow --at temp=0) | -6.30 | 412 | 0.45 | 417 | no figure | 2.7 |
| ss with res and cap bcs (--corner ss_passive_fast) | -12.36 | 373 | 0.43 | 479 | -12.36, 373, 0.43, 479 | 1.9 |
| fast and hot at low supply (--corner fast --at temp=105 --at vdd=1.14 --at vdda=2.375) | 3.29 | 185 | -2.01 | 506 | 3.29, 185, -2.01, 506 | 1.9 |
| ff with res and cap wcs (--corner ff_passive_slow) | 5.81 | 147 | 0.42 | 468 | 5.81, 147, 0.42, 468 | 2.1 |

The match moved in its fifth digit at the crossings (0.427325 to 0.427334 % with res and cap bcs), because the dn points are now reached from the other side. At the slow and cold crossing the dn current at 0.5 V is 92.56 µA, as in the sweep of section 2.
