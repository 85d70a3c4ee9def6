# Spur bench run time

## 1 Failure

The spur bench took about 7 CPU minutes a corner in the clean-clone CI run of commit 98903b3 (Run time of the sign-off run by bench, section 2). On commit ef86a08 it took 3.4, 3.9 and 4.1 CPU minutes at typical, slow and fast on the shared design machine (runs in section 4). At typical and slow, its last lock deck was the one before it over again.

## 2 Cause

After the oscillator runs, the bench holds the detector, pump and filter at the lock point and searches for the fb_clk offset of zero drift, in at most four lock decks of 16.5 reference cycles. A lock deck takes 45 to 55 CPU seconds, about seven times an oscillator run, so the four of them take four fifths of the bench or more. From the third deck on, the offset comes from a secant through the two runs nearest zero drift, one on each side where there are such.

At typical and slow the third deck moved the drift away from zero rather than towards it, so the nearest pair did not change and the secant gave the fourth deck the third one's offset. The two decks and their waveform files were identical byte for byte. The offsets and drifts of the typical run are listed in the following table.

| deck | fb offset (ps) | drift (µV a cycle) | ripple (µV) |
|---|---|---|---|
| lock0 | 0.00 | 21.373 | 367.67 |
| lock1 | -11.46 | -17.686 | 363.17 |
| lock2 | -6.27 | -22.488 | 385.48 |
| lock3 | -6.27 | -22.488 | 385.48 |

At fast the four offsets were all different (0.00, -4.26, 1.09 and -37.41 ps). At every corner the search ended without a run below its drift bound, and the ripple and offset were taken to zero drift between two of the runs, as before.

## 3 Fix

A lock deck identical to one already run in the same search is not run again, and its ripple and drift are taken from the earlier run. It still counts as a phase run, so phase_runs and the interpolation to zero drift see the same list of runs as before. No circuit, deck, step limit, tolerance or retry was changed, and every deck that still runs is the same as before.

Two other trims were looked at and not made. The operating point of a lock deck is the same at every offset, because both clocks are low at time zero. The second deck of the fast run before the change was run again alone with ngspice, started by .nodeset from the first deck's operating point (2026-12-23, schematic). Its operating point converged by Newton in 13 iterations against 1006 with gmin stepping, and took 0.7 CPU seconds against 3.9 of the deck's 62. Its ripple and drift moved by less than 2e-5 µV. The same trial on the second deck at slow still needed gmin stepping. Short of solving a second operating point, ngspice gives it only as the table printed in the log, where the buffered output can be split by a warning on the unbuffered error stream, so the saving of about 5% was not taken. Start values for the oscillator runs were not tried, because they would move the gain and the lock point in their last digits, and the lock deck's operating point at slow has converged or failed with vctrl 3 µV apart (note Spur lock deck losing vctrl at slow).

## 4 Results

Every run below is `signoff sim signoff/hoarlo.toml spur --corner CORNER -j 1` on a snapshot of commit ef86a08 (schematic, 2026-12-23), before and after the change, one corner at a time. CPU time is user and system time of the whole process tree, and the machine's load average was about five on eight cores throughout. The deck counts and time points are the deterministic measure. Time points are the data rows of every deck, summed. The costs are listed in the following table.

| corner | CPU seconds before | after | decks before | after | time points before | after |
|---|---|---|---|---|---|---|
| typical | 201.8 | 160.8 | 8 | 7 | 21,252 | 17,230 |
| slow | 234.7 | 191.1 | 11 | 10 | 25,880 | 21,714 |
| fast | 244.8 | 265.0 | 10 | 10 | 24,408 | 24,408 |

At fast the same decks ran both times, so its 8% difference is the machine's load. The printed figures were the same before and after at every corner, and every deck and waveform file that ran after the change was identical to its counterpart before it. They are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| spur_dbc | -61.73 | -68.39 | -61.16 |
| kvco_mhz_v | 479.5 | 491.4 | 451.5 |
| vlock_v | 1.219 | 1.3238 | 1.2468 |
| icp_code | 15 | 15 | 16 |
| ripple_uv | 341.66 | 154.88 | 387.82 |
| static_phase_ps | -6.3 | -0.7 | -4.2 |
| drift_uv_cycle | -17.686 | 4.002 | 8.476 |
| phase_runs | 4 | 4 | 4 |
