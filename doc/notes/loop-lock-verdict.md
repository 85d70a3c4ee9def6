# Lock verdict on a run still moving

## 1 Failure

The lock decision looked only at the last 32 reference cycles of a run: each error within 25 ps of their mean, the mean within 100 ps of zero, no slip. A run stopped 540 ns after the step, with a mean of 81 ps that was still moving, met all three and could be called locked, although its final phase was not known. In the split bench, loop.locked was one composite figure, the short run's start was never checked, and the whole run never checked the count of 32 oscillator cycles a reference period.

## 2 Cause

Spread and mean over one window cannot tell a settled loop from a slow tail that happens to stay inside 25 ps for 32 cycles. The loop's zero at 428 kHz leaves such a tail after a phase step.

## 3 Fix

The settling cycle is the first cycle after the step from which every error stays within 25 ps of the mean of the last 32 cycles. A verdict is refused (bench error) unless the run holds at least 32 cycles after its settling cycle, and unless the mean of the last 16 cycles lies within 5 ps of the mean of the 16 before them. A run that is still settling at its end is therefore never judged, and must be run longer. The rules are tested in tests/test_loopmeas.py with known sequences.

The split bench prints each part of loop.locked under its own name, and loop.locked is their conjunction. The parts are listed in the following table.

| figure | run | meaning |
|---|---|---|
| settling_locked | settling | lock over the last 32 cycles, with a verdict as above |
| settling_count_ok | settling | 32 oscillator cycles in each of the last 32 reference periods, from the aid's phase |
| short_start_error_ps | short | largest phase error before the step, within 25 ps or the bench fails |
| short_count_ok | short | 32 ring cycles in every fb_clk period from the aligned edge on |
| short_correction_ok | short | C1 moves the way that shrinks the error, and the last error is smaller than the first |

The whole run (`--run whole`) applies the same verdict and counts the ring cycles in its last 32 reference periods.
