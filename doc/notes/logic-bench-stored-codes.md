# Stored codes lost in the logic bench

## 1 Failure

Every mode change of the logic bench that did not go to mode 3 failed with "no lock within 10 us", and the model reported the band code xxxxx at the ring. The register case then read XxXx from address 8.

## 2 Cause

The cold start case read each mode's stored code through a task with an output argument, copied back into an element of the saved_code array indexed by the task's own mode argument. Icarus 13.0 returned the right value from the register (9815 for mode 0) but left the array element unknown. The bench later wrote the unknown codes back into the logic, and the ring received an unknown band. A small testbench with the same pattern did not reproduce it, so the exact trigger is not known.

## 3 Fix

The code is read into a local variable and then assigned to the array element. Mode 3 had passed only because its stored code was never overwritten.
