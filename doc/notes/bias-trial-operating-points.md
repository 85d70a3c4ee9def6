# Operating points of the bias and oscillator trials

## 1 Failure

Two repairs were merged and run together in the sign-off run of a clean clone on 2026-12-21 (commit 0697574, schematic): a bias core of eight unit HBT instances a side with the ready filter on its own gate line, and an oscillator with varactor taps from the vbg-derived ring bias, hv PMOS varactors and a filtered tail gate. The oscillator, duty, model, power, div4, div58 and refrx benches met their rows at every corner, and the loop bench's settling runs locked at every corner, but two decks lost their operating point, as listed in the following table.

| bench, corner | what failed |
|---|---|
| cp, fast | the window sweep's operating point at vctrl 0.5 V (dynamic and true gmin stepping, source stepping and the transient op all failed, trouble with xbias.xq1a), and the bench then ran past its 20-minute time-out |
| spur, slow | the lock deck's operating point fell back to ngspice's transient op and left vctrl at 0.63 V against its .ic of 1.3238 V |

Earlier, in the oscillator trial's own runs on the present bias, sample 9 of the duty bench at typical had no operating point (trouble with xbias.xq1), and in the bias trial's own runs 3 of its 30 mismatch samples stopped with timestep too small at xq1a.

## 2 Cause

Not found. Start values taken from a transient solve of the new core at fast (the bias block alone with the cp bench's loads, vdda ramped to 2.625 V) let the cp bench's first DC sweep converge at fast, but its second sweep failed again at vctrl 0.5 V. A spur lock deck run again with the bias block's start values of the whole-loop decks still lost vctrl at slow.

## 3 Fix

Not made. Neither trial is in this version (open items bias_vbg_mismatch, bias_ready_kick, supply_pushing and tail_mirror_noise). The next step is the cause of the new core's operating point in the cp and spur decks, then the oscillator trial on that core.
