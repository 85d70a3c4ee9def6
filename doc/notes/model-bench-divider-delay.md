# Divider delay deck of the model bench

## 1 Failure

One deck with the ring, the clock buffer, both CML dividers, the level shifter, hoarlo_div58 and the detector as its load took 77 CPU seconds for 16 ns at 5.6 ps a step (typical, schematic), a quarter of the bench's whole budget.

## 2 Cause

The kit flip-flops and gates of hoarlo_div58 and hoarlo_pfd made each step cost 26 ms, against 5.5 ms for the same deck without them.

## 3 Fix

The delay from a ring crossing to fb_clk is measured in two decks. The first runs the ring through the buffer, both dividers and the level shifter for 8 ns, with the clock pins of hoarlo_div58 as 15 fF on div4_clk besides its wire. The second clocks hoarlo_div58 at 800 MHz through two kit inverters and loads fb_clk with the detector. Each output edge is paired with the last input crossing before it, which holds while every stage is faster than half its input period, and the stage delays are summed. The two parts gave the figures in the following table (bench model, schematic, CPU seconds under a load average of about 5).

| corner | ring to div4_clk | div4_clk to fb_clk | div_delay_s | CPU |
|---|---|---|---|---|
| typical | 375.7 ps | 349.1 ps | 724.8 ps | 14 s and 16 s |
| slow | 510.3 ps | 491.4 ps | 1001.8 ps | 17 s and 18 s |
| fast | 314.8 ps | 252.4 ps | 567.2 ps | 17 s and 20 s |
