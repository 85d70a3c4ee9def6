# div4_top at the slow corner

## 1 Failure

At the slow corner the div4 bench ended its unbroken sweep at 5.80 GHz against the 7.0 GHz of div4_top. At 7.0 GHz div4_clk showed 6 rising edges in the 24 counted input periods, but a mean period of 3.957 input periods against 4 within 0.2% (bench div4, slow, 2026-12-20, schematic).

## 2 Cause

The level shifter, not the CML latches and not the lead-in. The 7.0 GHz point of the bench was run alone at slow for 240 input periods with the cells of that version, and the crossings of every stage were taken from the waveforms (development run, 2026-12-21, schematic). The results are listed in the following table.

| signal | period in input periods |
|---|---|
| divp - divn, buffer output | 1.0000 from the second period |
| d2p - d2n, first stage | 2.0000 from the third period |
| d4p - d4n, second stage | 4.0000 from the third period |
| sp - sn, level shifter comparator input | 4.0000 from the second period |
| div4_clk, rising edges | 3.937 rising to 3.978, then 4.0000 only after about 55 output periods |

Both CML stages divide exactly by 4 within a few periods. The delay from the d4p crossing to the rising edge of div4_clk fell from 403 ps to 272 ps over about 30 ns, and in the settled state div4_clk swung only from 0.52 V to 1.15 V on the 1.14 V supply. The comparator outputs at 1.75 GHz are near sinusoids from 0.35 V to 1.03 V. The cross-coupled pair between za and zb (0.6/1.2 µm) was strong enough against the inverters that drive it (0.8/2.4 µm) to hold both nodes part-way, and their mean levels drifted for tens of nanoseconds. A longer lead-in would have passed the point on an output that no longer reaches the low rail, so the bench was not changed.

Doubling the comparator tails to 200 µA was tried first and made it worse: the comparator swing fell to 0.31 to 0.97 V and div4_clk stayed below 0.59 V (same deck, 100 input periods).

## 3 Fix

The cross-coupled pair of hoarlo_lvlshift was halved to 0.3/0.6 µm. In the same 7.0 GHz deck at slow, with the present slave latch and the level shifter's followers still at 50 µA, div4_clk then swings from 0.05 V to 1.13 V, its period alternates between 4.003 and 3.997 input periods from the third output period on, and its duty cycle is 56.1 to 56.2%. At 7.5 GHz it settles to 3.999 to 4.001 from the sixth output period. With the followers at 150 µA as well (note *Level shifter as the load of the divider noise bench*), the div4 bench at slow passes every point up to the 7.5 GHz end of its sweep. Its results are in the design note *CML divide-by-4 and level shifter*, section 6.

With this level shifter the power bench's operating point at typical failed every stepping method, although the earlier level shifter with the same divider converged. The pair was not the cause, and the power deck now carries the 1 Tohm shunt on every node that the spur, model and loop decks carry (note *Power bench operating point with the present level shifter*).
