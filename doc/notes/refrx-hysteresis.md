# Reference receiver hysteresis

## 1 Design

The reference is AC coupled (0.5 pF) into an inverter, and a half-width replica of that inverter, with its input tied to its output, gives its threshold (vrep). The input node in1 is biased from vrep through 20 kΩ (rppd) and from the in-phase output of the second inverter through 150 kΩ (rhigh). At rest in1 therefore sits on the side of its last state, about 75 mV above vrep after a high input and 66 mV below it after a low one at typical (the divider ratio 0.118 times the distance of each rail from vrep). The bias node settles with a time constant of about 9 ns. A 30 fF capacitor across the 150 kΩ resistor kicks in1 by about 65 mV on every edge (computed from the capacitor ratio), so the offset is in place from the edge onward and does not wait for the resistive part.

## 2 Why this offset

A receiver biased exactly at its threshold has a gain of hundreds with no reference, so a few millivolts of residual signal or coupling make it toggle, loss-of-reference detection sees a clock, and the logic gets runt pulses. The offset must exceed the worst quiet-input signal (10 mV at the pad from the host, 10 mV of 3.2 GHz coupling) plus the replica mismatch, and stay below the smallest reference, 0.3 Vpp at the pad (±150 mV, about ±145 mV at in1). The chosen ±70 mV leaves at least 55 mV of margin on each side.

## 3 Running reference

While the reference runs, the resistive part of the offset follows the averaged output and mostly cancels, and the capacitive kick acts as a hysteresis of about ±65 mV that decays over each half period. Both are symmetric, so duty is preserved, and they add delay but no runt pulse.

## 4 Results

The receiver bench was run on the schematic at typical, with each source set so that the pad sees the stated swing including overshoot. The following table gives its figures.

| case | ref_clk duty (%) | delay (ns) |
|---|---|---|
| sine, 0.3 Vpp | 46.6 | 0.72 |
| sine, 1.0 Vpp | 49.4 | 0.32 |
| square, 0.3 Vpp | 48.8 | 0.48 |
| square, 1.0 Vpp | 50.1 | 0.27 |

The delay runs from the pad crossing vddd/2 upward to the nearest falling edge of ref_clk, because ref_clk is inverted with respect to ref_in. With the reference stopped at a rising zero crossing, ref_clk gave no edge over the following 1 µs, both with a residual 100 MHz sine of 11.3 mV at the pad and with 12.3 mV at 3.2 GHz at the pad. The count starts half a reference period after the stop. The supply current is 195 µA running and 184 µA stopped. The slow corner also gave no stopped edge, with a delay of 0.94 ns at 0.3 Vpp.
