# Band check waiting for a count never started

## 1 Failure

With the exits of the sequencer leaving the flag of a running count set, a mode change made during a band search count never relocked in the new mode (logic bench, case calibration_interrupted, "no lock in mode 2 within 10 us", Icarus with the typical parameters, on a copy of commit 8341728 with the flag's clear removed from the exits, 2026-12-23).

## 2 Cause

A count starts when its state's wait has run out and no count is flagged as running, and the flag is cleared when the count is captured. An exit aborts the count, so it is never captured. Before the band check the flag did no harm, because the calibration clears it after its preset. The band check starts its count in its first cycle and would wait for ever behind a flag left from the interrupted count.

## 3 Fix

Every exit of the sequencer (disable, ready falling, lost reference, mode change and cal_start) clears the flag with the abort of the count. The hazard was found on reading while the check was added, and the run above shows it with the clear taken out again.
