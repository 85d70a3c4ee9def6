# Time step of the settling run

## 1 Failure

The settling run (transistor bias, receiver, detector, pump and filter, with the oscillator and dividers as the phase-domain aid) held its step at 20 ps for 1.2 µs, about 60,000 steps, which made it the largest part of the loop bench. Letting the step grow gave wrong phase errors. All figures below are from the settling deck at typical (schematic, 2026-12-20), compared cycle by cycle with the same deck held at 20 ps. The 1 ns row used the deck of the earlier bench, the others the present one.

| step limit, tolerance | span compared | largest difference | accepted steps |
|---|---|---|---|
| 1 ns, default | first 200 ns, 18 cycles | 330 ps on the stepped cycle, 90 ps after it | 1,452 in 200 ns |
| 200 ps, default | first 600 ns, 58 cycles | 35.8 ps | 11,614 in 1.2 µs |
| 200 ps, trtol=1 | first 600 ns, 58 cycles | 6.6 ps | 11,195 in 600 ns |
| 20 ps, default | reference | | 30,727 in 600 ns |

With the default tolerance the run held a plateau at about -33 ps for 35 cycles, while the 20 ps run moved steadily from -13 ps to -58 ps over the same cycles towards the -90 ps at which the full-length runs ended.

## 2 Cause

With the aid, nothing in the run moves fast except around the two host edges of a period, where the receiver, detector and pump switch, and around the aid's fb_clk edge, which is about 200 ps wide. With its default tolerance (trtol=7) the truncation-error control let steps of 50 to 80 ps pass through the pump pulses. The loop's balance depends on the charge of each pulse, so a small error in it moves the phase. This reading fits the size of the differences and was not isolated further.

## 3 Fix

The settling run uses a step limit of 200 ps with trtol=1, which holds the step short through the pulses and lets it grow between them. It costs 11,195 steps for 600 ns against 30,727 at 20 ps, and stays within 6.6 ps of the 20 ps run. The aid also holds div4_clk low in that run (div4on=0), because div4_clk drives only its own wire there and its 800 MHz edges would keep the step short for no figure.

The aid's own probes keep a 20 ps limit, because in a probe no reference edge lies near the aligned fb_clk edge to shorten the step, and with 200 ps its crossing came 18 ps early.
