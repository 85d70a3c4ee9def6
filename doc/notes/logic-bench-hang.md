# Logic bench that never ended

## 1 Failure

benches/logic/tb_hoarlo.sv ran for over 11 CPU minutes in Icarus without finishing, and printed nothing after the loss-of-reference case. Simulated time kept advancing (4.7 ms after about 200 µs of cases) with the sequencer frozen in its locked state.

## 2 Cause

The case that counts fb_clk edges up to lor stopped the reference and then waited for a rising edge of ref_clk, which never came. The bench clock and the stopped reference loop keep the event queue busy for ever, so Icarus never ran out of events and the wait never ended. The same case also started with lor still set by the case before it, so its count would have been empty.

## 3 Fix

The case clears lor before the stop and takes the last reference edge from a monitor instead of waiting for one. The bench now counts its own 10 ns cycles and stops with $fatal after 100000 of them (1 ms), so a wait that never ends fails the bench in a bounded run. The whole bench takes about 7 CPU seconds.
