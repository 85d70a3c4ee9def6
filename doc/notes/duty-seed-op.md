# Operating point of duty seed 11 at slow

## 1 Failure

Mismatch seed 11 of the duty netlist at slow failed its first operating point with "Transient op failed, timestep too small", naming the bias core transistor xbias.xq1. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with and without `.option noopiter`. Seed 11 is not one of the ten samples of the duty row, whose seeds are 1 to 10. The runs were made on a copy of the sample deck with its seed set to 11 (duty bench without start values, slow, 2026-12-20, schematic).

## 2 Cause

The operating point has a solution under this draw, because it is found from start values near the bias block's solution (section 3). The stepping methods fail on their way from the solver's zero start. Which device stops them was not traced beyond the transistor that ngspice names.

## 3 Fix

The duty bench gives the bias block .nodeset start values, the same as the vco bench. A start value fixes no voltage and is released once the first solution is found. With them seed 11 at slow converges by true gmin stepping after dynamic gmin stepping fails, and gives the figures in the following table (duty bench, slow, seed 11, 2026-12-20, schematic).

| figure | value |
|---|---|
| duty_pct | 50.19 |
| duty_ring_pct | 50.07 |
| duty_buf_pct | 50.37 |
| freq_ghz | 3.243 |
| band_code | 1 |

Samples 1 to 10 at slow give the same figures with and without the start values, to every printed digit.
