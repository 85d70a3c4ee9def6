# Level shifter as the load of the divider noise bench

## 1 Failure

With hoarlo_lvlshift and the 8 fF top-level wires on the stage under test, benches/div_noise.sp at slow gave an added jitter of 80.1 fs by the model and a div_kick_ratio of 5.05, so 179.9 fs after the kick check, against the 200 fs limit (bench div_noise, slow, 2026-12-21, schematic, estimate). The earlier bench, with a second divider as the load and no top-level wire, had given 49.2 fs and a ratio of 1.28 on the earlier cell.

## 2 Cause

The level shifter's followers ran 50 µA each, and each drove the comparator gates through the cap_cmim and an rppd of about 9 kΩ. The kick transients of the same run show a shift of the crossing at the comparator inputs (sp - sn) of 0.9 to 1.2 ps/fC for kicks 50 to 125 ps before that crossing, well outside the 2 t_d (45 ps) over which the model's weight extends, and a peak of 4.7 ps/fC against the model's 2.7 ps/fC. The stage's output is therefore seen through a slow, weakly driven node, and the noise of the level shifter's bias mirror and rppd adds to that of the latch. The fitted latch values (I0 280 µA, R_Q 1167 Ω, C_Q 38.4 fF, t_d 22.4 ps) are not the cause.

## 3 Fix

Each follower of hoarlo_lvlshift now runs 150 µA (mirror device 6 µm in 3 fingers), and its rppd is shortened from 33 µm to 11 µm for the same 0.45 V shift. The cap_cmim is unchanged. The same deck with the new level shifter gives 66.9 fs by the model, a div_kick_ratio of 1.51 and 82.4 fs after the kick check (copy of the bench's run folder with the new cells, slow, 2026-12-21, schematic, estimate). The figures of record are in doc/divider_jitter.md, section 7.
