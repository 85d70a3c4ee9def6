# Phase detector bench: lost vectors and slow runs

## 1 Failure

The first pfd bench printed an empty reset_pulse_ps and never set the lock-window result. A later version ran one transient for each phase error and needed over 20 minutes at typical.

## 2 Cause

Every tran opens a new plot, and vectors made with let in the previous plot are no longer found, so the expected values of each case were lost. A let with a comparison written as ">" was read as output redirection. The per-error runs each repeated the start-up and five settling cycles for a single measured cycle.

## 3 Fix

The bench runs one transient of 28 reference cycles in which fb_clk carries a different error every cycle. This works because the flip-flops are cleared every cycle, so no state carries over except pfd_wide, which the bench reads on purpose. State between loop passes is kept in shell variables, comparisons use gt and lt, and every meas is sent to /dev/null so that only the named figures are printed. The run takes about 75 s at typical.
