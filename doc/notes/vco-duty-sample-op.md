# Duty bench sample without an operating point

## 1 Failure

On the ring with PMOS varactors, flat-reference taps and the filtered tail gate, sample 9 of the duty bench at typical stopped before its transient ("Transient op failed, timestep too small"), after dynamic gmin stepping, true gmin stepping and source stepping had all failed (`signoff sim signoff/hoarlo.toml duty --corner typical -j 1`, 2026-12-21, schematic). The row output_duty is therefore not measured at typical. The other nine samples gave duty_pct from 49.31% to 51.68%, against 48.5% to 51.8% on the ring before. The bench took 566 CPU seconds for the ten samples.

## 2 Cause

Not found. The operating point of the same circuit without mismatch converged in every run of the vco, push and model benches. The new parts that the sample's start values do not reach are the tap chain (a weak-inversion PMOS mirror and a ladder whose nodes are high-impedance) and the filtered tail gate, so they are the first suspects.

## 3 Fix

Not made. Start values for the tap chain and the tail gate in the duty deck, taken from a solved operating point at the corner, are the first thing to try, with the circuit unchanged.
