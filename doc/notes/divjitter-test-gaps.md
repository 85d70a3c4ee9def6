# Slips the budget tests did not catch

## 1 Failure

Each of the following slips left every test in tests/test_divjitter.py passing when the tests were run on a copy of the package that carried it:

- taking the first or the last crossing of the kick set in place of the one that the kicks move most,
- removing the check for values that are not finite, or for a first column that does not rise (both in hoarlo/waves.py, through which the budget reads its files),
- removing the check that vd is constant down one noise file,
- doubling the default pump current of the command.

The command's test held div4_jitter_fs only between 1 and 1000 fs.

## 2 Cause

Every kick set in the tests had a single crossing, no test input held a NaN, a falling frequency or time, or a changing vd, and no figure of the command was compared with a known answer.

## 3 Fix

The kick check is tested on a set with a rising and a falling crossing, in which one crossing moves half as much as the other. It is run with the larger crossing first and with it last, and the ratio must be 1 within 2% in both. Garbled noise files are kept in tests/cases/divjitter/ and garbled kick files are written by the tests. Each must stop the reader and the command with its own message.

The command test writes white noise points (1.5e-11 A/√Hz, R_Q = 1 kΩ, C_Q = 30 fF, V_sw = 0.35 V) and a kick set whose sensitivity is 1 or 1.5 times the model's. div4_jitter_fs is compared with the corrected closed form of doc/divider_jitter.md (section 4) for both stages at N = 28, passed through the nominal loop, whose transfer the test computes on its own from the filter impedance. The two agree within 0.1% (32.52 fs), and the test allows 2%. div_kick_ratio must be 1 or 2.25 within 3%, and div4_jitter_kick_fs must be the expected figure times 1 or 1.5.

Each slip was then made again in a copy of the package, and the tests that fail on it are listed in the following table. None of the slips is left in the files.

| slip | failing tests |
|---|---|
| first crossing of the kick set | test_kick_check_takes_edge_moved_most[larger_last] |
| last crossing of the kick set | test_kick_check_takes_edge_moved_most[larger_first] |
| no check for values that are not finite | test_inconsistent_noise_file_raises[nan_density], test_kick_file_with_nan_raises, test_command_fails_on_bad_file[nan_density] |
| no check that the first column rises | test_inconsistent_noise_file_raises[frequency_backwards], test_kick_file_with_time_backwards_raises, test_command_fails_on_bad_file[frequency_backwards] |
| no check that vd is constant | test_inconsistent_noise_file_raises[vd_changing], test_command_fails_on_bad_file[vd_changing] |
| no check that holding is constant | test_inconsistent_noise_file_raises[holding_changing] |
| read_kick_set returns None for a folder without kicks | test_folder_without_kicks_raises, test_command_fails_without_kick_set |
| command skips a folder whose kick set fails | test_command_fails_without_kick_set |
| printed div4_jitter_fs doubled | test_command_prints_known_figures[1.0], [1.5] |
| budget's output jitter doubled | test_budget_sums_stages_and_samples_at_reference_rate, test_command_prints_known_figures[1.0], [1.5] |
| default pump current doubled (200 µA) | test_command_prints_known_figures[1.0], [1.5] |
| kick figure scaled by div_kick_ratio, not its square root | test_command_prints_known_figures[1.5] |
| one stage in place of two | test_budget_sums_stages_and_samples_at_reference_rate, test_command_prints_known_figures[1.0], [1.5] |
| divider jitter white up to the reference frequency, not half of it | test_budget_sums_stages_and_samples_at_reference_rate, test_command_prints_known_figures[1.0], [1.5] |
