# Hold point of the divider noise bench with the level shifter as load

## 1 Failure

With hoarlo_lvlshift as the load of the stage under test, the model bench at typical stopped in its jitter estimate with "divider budget: hold point sits at vd = 0.004109 V, not at a stored state (+-0.3431 V), so the latch was not holding". Every row of the model bench then had no value (bench model, typical, 2026-12-22, schematic). The div_noise bench itself had been run at slow only, where the nudges found a stored state.

## 2 Cause

The hold point of the copied deck was solved alone at typical with each nudge of the bench (2026-12-22, schematic). Every operating point converged to the balanced point of the slave. The results are listed in the following table.

| nudge into q (µA) | vd = v(q) - v(qb) |
|---|---|
| 0 | 0.09 µV |
| +2, -2 | -0.41 mV, +0.41 mV |
| +5, -5 | -1.03 mV, +1.03 mV |
| +10, -10 | -2.05 mV, +2.05 mV |
| +20, -20 | -4.11 mV, +4.11 mV |

The slave's differential resistance there is -205 Ω, so a nudge of up to 20 µA leaves the balanced solution in place and only changes the path of the solver. Which solution is reached depends on the rest of the deck, and with the level shifter in place of a second divider it was the balanced one at typical.

## 3 Fix

benches/div_noise.sp now gives start values in a stored state of the slave, `.nodeset v(q)={vdda-0.35} v(qb)={vdda}`, and keeps the nudges for the corner where gmin stepping drops the start values (note *Hold point of the divider noise bench*). With them the hold point at typical is solved at vd = -0.342 V with no nudge and -0.326 to -0.359 V with every nudge. The budget still rejects a hold point that is more than 20% off the swing.

## 4 Verification

The runs with the start values are listed in the following table (schematic, 2026-12-22).

| run | result | CPU minutes |
|---|---|---|
| `signoff sim signoff/hoarlo.toml model --corner typical -j 1` | loop_bandwidth 2.316 to 2.436 MHz, phase_margin 57.85 to 57.86 deg, jitter_3g2 4.608 ps, cold_start 16.98 to 17.37 µs, relock 1.02 to 1.80 µs; the divider adds 45.0 fs at the output by the budget (estimate) | 13.2 |
| `signoff sim signoff/hoarlo.toml div_noise --corner slow -j 1` | div4_jitter_fs 66.91, div_kick_ratio 1.514, div4_jitter_kick_fs 82.35, the same as without the start values | 3.9 |
