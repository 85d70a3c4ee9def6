# Count window of the div4 bench

## 1 Failure

With the present cells, the div4 bench at fast failed at 6.282 GHz input, 1.125 times the top band: div4_clk showed 5 rising edges in the 24 counted input periods, with a mean period of 4.0005 input periods. The sweep stopped there, so div4_ok was 0 and div4_fmax_ghz 5.584 GHz (bench div4, fast, 2026-12-21, schematic, option line trap with reltol=1e-4 and chgtol=1e-15).

## 2 Cause

The bench, not the divider. The same point was run alone for 40 input periods from a copy of the bench's deck. Both CML stages and the level shifter divide exactly: d4p - d4n has a period of 4.0000 to 4.0004 input periods from its second period on, and div4_clk 4.0000 to 4.0010 from its third. The rising edges of div4_clk fall at 6.278, 10.281, ... 30.283 input periods, so they sit 3.5 ps before the start (6.3) and 2.7 ps before the end (30.3) of the fixed count window. A window that is exactly 6 output periods long and starts at a fixed time counts 5, 6 or 7 edges of an exact division when an edge lies on a boundary, depending on a few picoseconds of settling.

## 3 Fix

The count now starts at the first rising edge of div4_clk after the 6.3-period lead-in and ends 22 input periods later, midway between the sixth and seventh edges of an exact division. The pass rule is unchanged: exactly 6 rising edges and a mean period within 0.2% of 4 input periods. The transient runs 27 input periods past the lead-in in place of 25. The currents are still averaged over the 24 periods that follow the lead-in.
