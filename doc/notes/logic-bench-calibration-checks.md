# Logic bench blind to the computed codes

## 1 Failure

The logic bench passed when lock came in time, so a trim code one step off passed every case. None of its cases compared the stored pump code with round(Ktrim · M / Δcount) from the run's own counts, the Kvco register with the count difference it stands for, or the lock detector at the edges of its window. Its reader also accepted an output from which whole cases were missing.

## 2 Cause

The cases watched the lock pin and the model's frequency, and read the logic's own results back without an answer of their own. The reader counted failing cases only.

## 3 Fix

The bench counts the model's gated prescaler edges in every window itself, and after every calibration that locks works the search, refine, Δcount and trim code out again from those counts. It compares them with the kvco, code and count registers, the band at the ring and the code at the pump, the status register with the pins, and runs one recalibration at a Ktrim of 780. Four lock window cases make every locked window count exactly one or two off 32·M, either way. The bench prints its count of cases and checks, and the reader fails a run with a missing, unknown or repeated case.

The slips below were planted one at a time in copies of commit 8341728 and run in the logic bench (Icarus, typical parameters, 2026-12-23). None is in the tree. The cases that caught each are listed in the following table.

| slip | failures | cases that failed |
|---|---|---|
| trim code one step high | 10 | cold_start_mode0 to 3, loss_of_lock_recal, calibration_interrupted, stale_codes, reenable_stale, late_ready, ready_drop |
| trim code rounded down | 5 | cold_start_mode0 to 2, late_ready, ready_drop |
| kvco register one high | 11 | cold_start_mode0 to 3, loss_of_lock_recal, calibration_interrupted, stale_codes, reenable_stale, cal_fail_kvco, late_ready, ready_drop |
| count register one high | 11 | cold_start_mode0 to 3, registers_rw, loss_of_lock_recal, calibration_interrupted, stale_codes, reenable_stale, late_ready, ready_drop |
| lock window two counts wide | 2 | lock_window_plus2, lock_window_minus2 |
| refine keeps the farther band | 12 | cold_start_mode0 to 3, loss_of_lock_recal, calibration_interrupted, stale_codes, stale_after_calibration, reenable_stale, cal_fail_band, late_ready, ready_drop |
| band check tolerance of 2 counts in mode 0 | 4 | relock_1_to_0, relock_2_to_0, relock_3_to_0, registers_rw |
| band check tolerance of 60 counts in mode 3 | 2 | stale_codes, reenable_stale |
| cal_done set at the trim | 5 | cold_start_mode0 to 3, stale_after_calibration |
| guard in lock only | 1 | lor_acquisition |
| ring enable without ready's own path | 1 | lor_bias_wait |
| count flag kept by the exits | 1 | calibration_interrupted |

The trim code rounded down is caught in the modes whose exact quotient has a fraction of one half or more, which mode 3's 700 · 8 / 416 = 13.46 has not.
