# Reference receiver hysteresis

## 1 Design

The reference is AC coupled (0.5 pF) into an inverter, and a half-width replica of that inverter, with its input tied to its output, gives its threshold (vrep). The input node in1 is biased from vrep through 20 kΩ (rppd) and from the in-phase output of the second inverter through 150 kΩ (rhigh). At rest in1 therefore sits on the side of its last state, about 75 mV above vrep after a high input and 66 mV below it after a low one at typical (the divider ratio 0.118 times the distance of each rail from vrep). The bias node settles with a time constant of about 9 ns. A 30 fF capacitor across the 150 kΩ resistor kicks in1 by about 65 mV on every edge (computed from the capacitor ratio), so the offset is in place from the edge onward and does not wait for the resistive part.

## 2 Why this offset

A receiver biased exactly at its threshold has a gain of hundreds with no reference, so a few millivolts of residual signal or coupling make it toggle, loss-of-reference detection sees a clock, and the logic gets runt pulses. The offset must exceed the worst quiet-input signal (10 mV at the pad from the host, 10 mV of 3.2 GHz coupling) plus the replica mismatch, and stay below the smallest reference, 0.3 Vpp at the pad (±150 mV, about ±145 mV at in1). The chosen ±70 mV leaves at least 55 mV of margin on each side.

## 3 Running reference

While the reference runs, the resistive part of the offset follows the averaged output and mostly cancels, and the capacitive kick acts as a hysteresis of about ±65 mV that decays over each half period. Both are symmetric, so duty is preserved, and they add delay but no runt pulse.

## 4 Results

The refrx bench (benches/refrx.sp) sets each source so that the pad sees the stated swing including overshoot. Each running case settles for 100 ns and is measured over the next 10 reference periods. In the two stopped cases the reference runs for 100 ns and stops at a rising zero crossing, and ref_clk edges are counted over the following 1 µs, from half a reference period after the stop. The residual case leaves a 100 MHz sine at the pad, the coupled case a 3.2 GHz tone. The figures of the bench at every corner (schematic, gear integration, 2026-12-20) are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| ref_clk duty, sine 0.3 Vpp (%) | 46.6 | 46.6 | 46.1 |
| ref_clk duty, sine 1.0 Vpp (%) | 49.5 | 49.5 | 49.3 |
| ref_clk duty, square 0.3 Vpp (%) | 48.9 | 48.5 | 48.7 |
| ref_clk duty, square 1.0 Vpp (%) | 50.1 | 50.2 | 50.0 |
| delay, sine 0.3 Vpp (ns) | 0.70 | 0.94 | 0.51 |
| delay, sine 1.0 Vpp (ns) | 0.32 | 0.51 | 0.16 |
| delay, square 0.3 Vpp (ns) | 0.47 | 0.64 | 0.35 |
| delay, square 1.0 Vpp (ns) | 0.26 | 0.36 | 0.18 |
| residual at the pad, stopped (mV) | 11.3 | 11.4 | 11.3 |
| 3.2 GHz tone at the pad, stopped (mV) | 12.3 | 12.9 | 11.7 |
| ref_clk edges in 1 µs, stopped (stopped_edges) | 0 | 0 | 0 |
| supply current, running (µA) | 195 | 162 | 244 |
| supply current, stopped (µA) | 184 | 149 | 233 |

The delay runs from the pad crossing vddd/2 upward to the nearest falling edge of ref_clk, because ref_clk is inverted with respect to ref_in. The delays are read on a 10 ps grid.
