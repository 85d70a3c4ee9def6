# Tail flicker noise of the ring in the jitter estimate

## 1 Failure

The first version of the jitter estimate summed every ring device's flicker noise coherently over the cycle, as the mean of h·sqrt(K) over the twelve frozen points. For the stage tails (xmt in each hoarlo_ring_stage) that sum gave 13 dB less close-in noise than the tails cause through the frequency's dependence on the tail current, so the tails' flicker, the usual source of close-in noise in a differential ring, was understated without any message.

## 2 Cause

.noise gives a density, which has no sign. The tail current reaches outn while xq1 conducts and outp while xq2 conducts, so its share of the differential current (ip - in)/2 changes sign twice a cycle, as the sensitivity h does. With sqrt(K) taken as positive, the product h·sqrt(K) averaged to little more than the dc part of h (below 0.0004 rad/fC against an h_rms of 0.017 rad/fC at typical). Loads and base currents do not change sign in this way, so their coherent sum stands.

## 3 Fix

The tails are taken out of the coherent sum and treated as frequency noise. One extra ring run at the lock point draws 50 µA more from the first stage's tail and gives df/dI of one tail (0.060 MHz/µA, from `python3 -m hoarlo.bench.jitter` at typical on 2026-12-21, schematic). The tail's drain-current flicker coefficient is the largest over the frozen points of its density at the stage's sense resistors, where the pair is fully switched and the whole tail current reaches one output. Each stage adds (df/dI)²·K/f of frequency noise. At typical the three tails give 2.0e6 Hz²/f, which is about 20 dB under the ring's white noise at 100 kHz, so the ring figure moved by less than 0.01 ps. The white part of the tails is unchanged, because mean(h²·S) does not depend on the sign.
