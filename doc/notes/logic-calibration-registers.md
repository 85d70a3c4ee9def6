# Calibration results claimed before lock

## 1 Failure

The status register read cal_done = 1 and cal_fail = 1 together after an acquisition that timed out following a fresh calibration, and the mode's code register held valid codes that had never locked. A cold start read cal_done = 1 (status 0088) as soon as its acquisition began (logic bench, cases stale_after_calibration and cold_start_mode0 to 3, on the logic of commit 53c22d1, 2026-12-23).

## 2 Cause

The trim step stored the codes with their valid bit and set cal_done before the loop had locked. The time-out that followed a fresh calibration set cal_fail and cleared neither.

## 3 Fix

A calibration clears its mode's valid bit as it begins. The trim step only loads the new pump code, and the codes are stored with their valid bit, and cal_done set, at the lock that follows the calibration. A time-out after the calibration sets cal_fail and leaves cal_done and the valid bit clear. The cold start cases read cal_done and the valid bit at the start of the acquisition, and stale_after_calibration reads both after the failure.
