# Power bench operating point with the present level shifter

## 1 Failure

With the present hoarlo_cmldiv2 and hoarlo_lvlshift, the power bench at typical stops before its transient: dynamic gmin stepping, true gmin stepping and source stepping all fail, and the transient operating point ends with "timestep too small" at xpll.xbias.xq1. power_3g2 then has no value (bench power, typical, 2026-12-21, schematic).

## 2 Cause

Not found. The same deck's operating point was tried with one cell swapped at a time (copies of the run folder, typical, 2026-12-21, schematic). The results are listed in the following table.

| hoarlo_cmldiv2 | hoarlo_lvlshift | operating point |
|---|---|---|
| earlier | earlier | converges after dynamic gmin stepping |
| present | earlier | converges after dynamic gmin stepping |
| present | present cross-coupled pair, followers at 50 µA | fails |
| present | present | fails, with gear and with trap, reltol=1e-4 and chgtol=1e-15 |

The stop comes with the halved cross-coupled pair of hoarlo_lvlshift (note *div4_top at the slow corner*). The div4 bench, which solves the same cells with hoarlo_bias and hoarlo_vcobuf, runs at every corner with trap, reltol=1e-4 and chgtol=1e-15. Whether start values on za and zb would let the whole chip's operating point converge was not tried.

## 3 Fix

Not mended. The power bench and the other whole-chip decks (model, loop, spur) must be run with the present level shifter before it is merged.
