# Lock lost across the temperature range

## 1 Failure

The temperature hold of the model bench (`signoff sim signoff/hoarlo.toml model --corner slow|fast -j 1`, 2026-12-21, model fitted to the schematic) lost lock in 4 of its 16 sweeps, so temp_hold_ok is 0 at both corners. The sweeps that failed are listed in the following table. Each was calibrated at one end of 0 to 105 °C and lost lock on its way to the other end.

| corner | mode | calibrated at | band | lock vctrl | lock lost at | vctrl there |
|---|---|---|---|---|---|---|
| slow | 0 | 0 °C | 15 | 1.2766 V | 71.1 °C | 1.785 V |
| slow | 2 | 0 °C | 6 | 1.3731 V | 48.1 °C | 1.747 V |
| slow | 3 | 0 °C | 3 | 1.3558 V | 53.6 °C | 1.738 V |
| fast | 2 | 105 °C | 13 | 1.1600 V | 17.7 °C | 0.670 V |

Every other sweep held, with vctrl at least 306 mV inside the window (0.5 V to vdda - 0.5 V) and a phase error of at most 38 ps.

## 2 Cause

Each failed sweep asks its band for a frequency beyond the end of the band's tuning at the far temperature. The tuning flattens at both ends of vctrl, where the varactors reach the ends of their range: at slow above about 1.7 V, and at fast and 0 °C below about 0.8 V. The frequencies that the bands can reach are listed in the following table, from the two ring tables of each run.

| corner | band | far end | reach of the band there | target |
|---|---|---|---|---|
| slow | 15 | 105 °C | at most 1.977 GHz | 2.0 GHz |
| slow | 6 | 105 °C | at most 2.739 GHz | 2.8 GHz |
| slow | 3 | 105 °C | at most 3.128 GHz | 3.2 GHz |
| fast | 13 | 0 °C | at least 2.818 GHz | 2.8 GHz |

The failed bands were calibrated at the other end and are not whole bands, so their vctrl term comes from the nearest whole bands (bands 14 alone for band 15, 4 and 8 for band 6, 1 and 4 for band 3, 11 and 15 for band 13), while their vmid points are measured at both ends. The reaches above rest on that interpolation, and no run with these bands whole at both ends was made. The bands move by 3.9 to 5.7% from 0 to 105 °C at slow and 3.5 to 4.4% at fast (ring_temp_drift_pct, at vmid). A band offers only about 4 to 5% of tuning from vmid to its flat end, and the calibration may leave the lock point up to half a band step from vmid, on the side that the drift then uses. Calibrated at the other end, the same corners held every mode, with the lock points moving 0.31 to 0.38 V the other way.

## 3 Fix

Not made in this version. In the model, a varactor tap that falls as the die warms holds every sweep. The trial runs `python3 -m hoarlo.bench.temphold` on each run's two parameter files, with both ring tables slid along vctrl by a tap that changes by D from 0 to 105 °C and keeps its present value at 52.5 °C. It gave the results in the following table.

| D | slow | fast |
|---|---|---|
| -100 mV | not run | all held, least margin 356 mV |
| -200 mV | 7 of 8 held (mode 0 from 0 °C lost) | all held, least margin 485 mV |
| -250 mV | all held, least margin 520 mV | all held, least margin 510 mV |
| -300 mV | all held, least margin 546 mV | all held, least margin 590 mV |
| -400 mV | all held, least margin 554 mV | all held, least margin 636 mV |
| -500 mV | all held, least margin 434 mV | all held, least margin 518 mV |
| -700 mV | no lock at calibration (mode 0, 105 °C) | no lock at calibration (mode 2, 0 °C) |

Both corners hold from -250 to -500 mV. A tap that falls by about 0.3 V over the range (-2.9 mV/K) moves each lock point by less than 0.1 V over the whole sweep, and the band search then picks the same band at both ends in 7 of the 8 cases (mode 0 at fast takes band 28 at 0 °C and 27 at 105 °C). The varactor taps must come from vbg for supply pushing in any case, so the drift can be a PTAT share of that tap. Without such a tap, the band step and the lock point's allowed distance from vmid would have to leave the drift's 4 to 6% on the far side of every lock point, more than a band offers from vmid to its flat end.
