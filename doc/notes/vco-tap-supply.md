# Varactor taps followed vdda through the current copy

## 1 Failure

The first tap generator from the flat reference still pushed the ring by -212 MHz/V at typical, against -347 MHz/V with the taps on vdda (bench push, typical, 2026-12-21, schematic). In operating points of the same circuit at 2.475, 2.5 and 2.525 V (development deck, not kept) the top tap moved 0.70 V for every volt of vdda, and the taps sat 3.4% below their design values once that was mended.

## 2 Cause

The NMOS copy of ib_vco that feeds the ladder had its drain at the PMOS diode, vdda less about 0.9 V. Its drain voltage therefore followed vdda one to one, and at a length of 1 µm the drain voltage sets the current of an hv NMOS by several percent a volt. The ladder turns a current change into the same fraction of each tap.

## 3 Fix

A cascode with its gate on vddd holds the copy's drain near 0.35 V. The top tap then moves 0.05 V/V at typical. The PMOS mirror was lengthened from 2 µm to 4 µm for the same reason, and the ladder was lengthened by 3.5% to bring the taps back to 1.55 and 2.2 V, because the copy now runs at a lower drain voltage than the diode it copies.
