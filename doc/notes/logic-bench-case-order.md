# Case order and sampling in the logic bench

## 1 Failure

Two cases failed once the bench ran to its end: registers_w1c ("lol and lor not both set") and stale_codes ("locked on the stale codes", then "valid bit of mode 3 not cleared at the time-out").

## 2 Cause

All three were slips of the bench, not of the logic. The loss-of-lock case cleared both sticky bits at its start, so lor was no longer set when the write-1-to-clear case ran. The stale code case watched lock from the bench clock edge that coincides with the end of the mode write, one reference edge before the logic drops lock. It then read the valid bit inside the logic on the cycle that the sequencer entered calibration, one cycle before the registered clear.

## 3 Fix

The loss-of-lock case clears only lol. The stale code case waits for lock to fall after the mode write, and reads the valid bit through the register port, as a host would.
