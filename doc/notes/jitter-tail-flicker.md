# Tail flicker noise of the ring in the jitter estimate

## 1 Failure

The first version of the jitter estimate summed every ring device's flicker noise coherently over the cycle, as the mean of h·sqrt(K) over the twelve frozen points. For the stage tails (xmt in each hoarlo_ring_stage) that sum gave 13 dB less close-in noise than the tails cause through the frequency's dependence on the tail current, so the tails' flicker, the usual source of close-in noise in a differential ring, was understated without any message.

## 2 Cause

.noise gives a density, which has no sign. The tail current reaches outn while xq1 conducts and outp while xq2 conducts, so its share of the differential current (ip - in)/2 changes sign twice a cycle, as the sensitivity h does. With sqrt(K) taken as positive, the product h·sqrt(K) averaged to little more than the dc part of h (below 0.0004 rad/fC against an h_rms of 0.017 rad/fC at typical). Loads and base currents do not change sign in this way, so their coherent sum stands.

## 3 Fix

The tails are taken out of the coherent sum and treated as frequency noise. One extra ring run at the lock point draws 50 µA more from the first stage's tail and gives df/dI of one tail (0.060 MHz/µA, from `python3 -m hoarlo.bench.jitter` at typical on 2026-12-21, schematic). The tail's drain-current flicker coefficient is the largest over the frozen points of its density at the stage's sense resistors, where the pair is fully switched and the whole tail current reaches one output. Each stage adds (df/dI)²·K/f of frequency noise. At typical the three tails give 2.0e6 Hz²/f, which is about 20 dB under the ring's white noise at 100 kHz, so the ring figure moved by less than 0.01 ps. The white part of the tails is unchanged, because mean(h²·S) does not depend on the sign.

## 4 Filter on the tail mirror gate

The three tails used to mirror the 10 µm by 1 µm diode xmd 40 to 1 with nothing between them, so the diode's flicker noise and that of the bias block reached every tail at 40 times the tail's own. The tail gate line tailg is now fed from the diode through 20 kohm of rppd and carries 10 pF of cmim, which with the gates of the tails gives a time constant of about 0.3 µs and a corner near 0.5 MHz. The estimate takes the bias noise at tailg instead of ib_vco, with df/dV still from a ring run with 4 µA more into ib_vco, because tailg equals ib_vco at DC. The noise of the varactor tap chain, which copies tailg, is not a source of the estimate yet.

The filter lengthens the settling of the tail gate after the ring starts. In a 400 ns ring run at typical (band 6, vctrl held at 1.35 V, the vco bench's circuit with the filter and the flat-reference taps but with the first PMOS varactor sizes of note Band overlap of the first PMOS varactor ring; development deck, 2026-12-21, schematic, not kept), tailg rose 1.6 mV within the first nanosecond of oscillation and then decayed slowly, still 0.46 mV above its operating point at 400 ns. The frequency and the tail gate over the run are listed in the following table.

| window | frequency | tailg |
|---|---|---|
| operating point | | 0.93086 V |
| 10 to 20 ns | 2.99447 GHz | 0.93241 V |
| 100 to 110 ns | 2.99378 GHz | 0.93201 V |
| 200 to 210 ns | 2.99296 GHz | 0.93169 V |
| 380 to 390 ns | 2.99181 GHz | 0.93134 V |
| 390 to 400 ns | 2.99174 GHz | 0.93132 V |

The last two 10 ns windows differ by 0.07 MHz, and no two neighbouring windows from 10 ns on differ by more than 0.1 MHz. The frequency moved 0.7 MHz over the first 100 ns and 2.7 MHz over the run, against 4.1 MHz over the first 60 ns without the filter (Review of the logic and the model, finding G9), so the drift is smaller and slower but had not ended at 400 ns. The run took 11.7 CPU minutes.

The model bench at typical on the ring as built (`signoff sim signoff/hoarlo.toml model --corner typical -j 1`, 2026-12-21, schematic, estimate, 13.8 CPU minutes) gave 4.14 ps rms, of which the ring gave 3.88 ps and the bias 1.33 ps, against 4.61, 3.65 and 2.75 ps before the filter. df/dV at ib_vco is now -1.76 GHz/V (+1.92 GHz/V before), because a rise of the tail current also raises the varactor taps, which lowers the frequency more than the tails raise it.
