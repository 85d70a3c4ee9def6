# Tolerances in the budget tests

## 1 Failure

A deliberate factor 4 in the stage jitter power of hoarlo/divjitter.py still passed test_stage_variance_matches_corrected_closed_form.

## 2 Cause

pytest.approx adds an absolute tolerance of 1e-12 unless abs is given. Jitter powers (about 1e-26 s²), capacitances and delays lie far below it, so every such comparison passed whatever the value.

## 3 Fix

The tests compare ratios against 1 or values scaled to ps, fF or µA. Each of fourteen deliberate slips now fails at least one test. They were the sign of the weight, the direction of the vd mapping, a factor 2 on I0 (in the transfer and in the latch), on t_d, on C_Q, on the period average, on the loop's noise bandwidth (in two places) and on the output, the 2π of K_p and of K_O, the stage periods, and a density left unsquared.
