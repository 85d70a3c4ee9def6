# Gain and reach of the tracking taps

## 1 Failure

With varactor taps that fall by 0.28 to 0.30 V from 0 to 105 °C (note Varactor taps that follow the die temperature), the temperature hold still loses lock in three sweeps at slow and one at fast, so temp_hold_ok stays 0 at both corners (bench model, slow and fast, 2026-12-22, model fitted to the schematic). Every failed sweep was calibrated at 0 °C and lost lock above 80 °C. The same taps cost the oscillator's gain its flatness at typical and slow, and most of the slow corner's overlap margin. The vco bench figures that moved are listed in the following table (bench vco, 2026-12-22, schematic, against the flat ladder of 2026-12-21).

| figure | flat ladder | tracking taps |
|---|---|---|
| worst Kvco deviation at typical, bands 0, 16, 31 | -5.82, -3.60, -4.63% | +12.45, -7.03, -8.68% |
| worst Kvco deviation at slow, bands 0, 16, 31 | +3.83, +5.80, +7.14% | -51.31, -56.03, -55.73% |
| least overlap at slow | 3.652% | 3.037% |

## 2 Cause

A tap that falls with temperature is highest at 0 °C, and at slow that is where xmto needs its 0.175 V below the 2.375 V supply. The top tap can therefore be no higher than 2.20 V at slow and 0 °C, and every volt of fall puts the comb at slow and 105 °C that much lower. With 0.28 V of fall it sits 0.19 V below the flat ladder's there, and 50 mV lower at typical and 27 °C, where the top segment's step moved into the gain window and raised the slope from 1.45 to 1.55 V.

At 105 °C a band's frequency stops rising about 0.3 V above the lowest tap, because a segment's capacitance has its minimum about 0.3 V below its tap and rises again above that, first on the lowest tap. An AC run of one segment at 1 GHz (slow, 105 °C, development deck that was not kept) gave 10.0 fF at the minimum near 0.9 to 1.1 V and 13.8 fF at 1.875 V with its tap at 1.293 V, against 12.4 fF at 1.875 V on the flat ladder's 1.487 V. At slow, band 0 reads 3.5463 GHz at 1.60 V and 3.5195 GHz at the window's top of 1.875 V, with the lowest tap at 1.29 V. From 1.45 V up the slope falls to less than half, which gives the slow deviations of -51 to -56%, and the failed slow sweeps needed 1.66 to 1.75 V at the hot end. Sliding the comb moves the vctrl at which a band peaks but not the peak itself, so the hold rests on the calibration at 0 °C choosing a band that still reaches the mode's frequency at 105 °C. That needs the drift at vmid cancelled, and 0.28 V of fall cancels about half of it (ring_temp_drift_pct 2.2 to 2.7% at slow, from 3.9 to 5.7%). In all three failed slow sweeps the lock point at 0 °C lay 0.12 to 0.17 V above vmid (1.1875 V).

The model trial on the runs' parameter files holds fast with about 0.1 V more fall and does not hold slow with any further fall it can represent. A generator with a fall of about 0.47 V held every sweep at fast, with the drift at vmid within -0.22 to +0.79%, but at slow it left 1.99% of overlap and no lock in the cold start at 105 °C (note Varactor taps that follow the die temperature, section 4). A comb about 1 V wide (0.65 V of taps and the width of a step) that slides by the fall must keep its reach inside the slow window of 0.5 to 1.875 V, which leaves room for about 0.3 V.

## 3 Fix

Not made in this version. The tap generator alone cannot give the fall that slow needs, and the remaining ways out are outside hoarlo_vco:

- a ring stage with less drift of its own, so that a fall of 0.3 V or less suffices (3.5 to 5.7% at vmid with flat taps),
- a varactor whose C(V) step lies nearer its tap, so that the headroom at slow and 0 °C no longer pins the comb's position at the cold end,
- a narrower comb, or a wider span of each band, so that the comb still reaches both window ends after it slides,
- a calibration at 0 °C that keeps the lock point below vmid, on the side away from the drift that warming adds.
