# Band search in the duty bench

## 1 Failure

In a mismatch run of the duty bench at typical (10 samples), sample 5 stopped with "no oscillation at band 16". A run at the slow corner without mismatch stopped the same way. The ring was running in both cases.

## 2 Cause

Each step of the band search ran for 5 ns and timed four cycles after 3 ns. Band 16 ran below 2 GHz, so the fifth rising edge fell after the end of the run and the measure failed. The bench took a missing edge for a stopped ring.

## 3 Fix

Each search step now runs for 6 ns. The bench stops with an error only when no edge at all follows 3 ns. A ring that shows an edge but not five is taken to be below 1.3 GHz, and so below the 3.2 GHz target, which is the right decision for the search.
