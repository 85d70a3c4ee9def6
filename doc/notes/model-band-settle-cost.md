# Cost of the band settling integral

## 1 Failure

The model's cold start run took 7.9 CPU seconds for 69 µs of simulated time, and the logic bench advanced about 5 µs a CPU second.

## 2 Cause

After a band change the ring frequency blends from the old band to the new one over ring_settle_s, and the phase over that span was integrated by Simpson's rule on 20 ps steps. Each step reads the filter and four table values, so the 20 ns after each of the 31 band changes of a cold start cost three quarters of the run (1.7 s with ring_settle_s set to 0).

## 3 Fix

The step is now 1 ns, so a span of one div4_clk period takes one or two Simpson steps. The cold start run takes 1.7 s. Its counts and codes are unchanged, and no phase error of the step run moved by more than 3 fs (typical estimate, Icarus 13.0).
