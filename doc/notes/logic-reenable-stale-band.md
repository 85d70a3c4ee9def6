# Stale band after a re-enable

## 1 Failure

A cold start into mode 3, enable written 0, the ring scaled by 0.94 and enable written 1 again locked 27.38 µs after the enable write, against the cold start's 25 µs (logic bench, case reenable_stale, on the logic of commit 53c22d1, Icarus with the typical parameters, 2026-12-23). The bias wait, reload, 1000-cycle acquisition time-out, calibration and acquisition ran in turn.

## 2 Cause

The valid bits outlast a disable, so the reload went straight to acquisition on the stored band. That band no longer reached 3.2 GHz anywhere in its tuning range, and only the acquisition time-out, 10 µs later, dropped it. The same path served every other start from stored codes, a mode change after a drift among them (case stale_codes, calibration begun 10.25 µs after the mode change).

## 3 Fix

Every start from stored codes now counts the stored band at 1.25 V over 64 reference cycles after the reload, and calibrates at once when the count is more than 0.625% times M off 64·M (3.1% in mode 0, 5.1% in mode 3, about one band step). Clearing the valid bits on a disable was the other choice. The check was taken because it also catches a band that drifted before a mode change or during a lost reference, and it keeps the short restart after a brief disable. On the same parameters the stale re-enable locks in 17.69 µs with one calibration, a re-enable on good codes relocks in 3.15 µs without one, a band placed 3.5% below the target at vmid still relocks on its codes in 2.52 µs (case stored_band_drift), and relock after a mode change takes 1.73 to 2.51 µs against 1.02 to 1.80 µs before (tb_model_run, run relock, commit 8341728).
