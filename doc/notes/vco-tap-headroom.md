# Varactor taps above the headroom of a flat reference

## 1 Failure

The hv NMOS varactors of the first ring needed gate taps of 1.75, 2.0, 2.25 and 2.5 V to place their comb across vmid ± 0.35 V. Taps of that height cannot come from a current into a ladder when vdda is 2.375 V, because the top tap would sit above the supply less the drain voltage of the current source. Runs of a copy of the vco bench's circuit at band 6 (band 2 at slow) with the taps held by sources gave the results in the following table (2026-12-21, schematic, development decks that were not kept). The deviation is that of the vco bench, the worst 0.1 V slope from 0.95 to 1.55 V against the secant from 0.9 to 1.6 V.

| varactor | taps (V) | corner | Kvco at vmid (MHz/V) | worst deviation |
|---|---|---|---|---|
| hv NMOS | 1.75, 2.0, 2.25, 2.5 | typical | 509 | +5.5% |
| hv NMOS | 1.75, 2.0, 2.25, 2.5 | slow | 515 | +4.5% |
| hv PMOS | 1.45, 1.65, 1.85, 2.05 | typical | 435 | -34.3% |
| hv PMOS | 1.55, 1.75, 1.95, 2.15 | typical | 447 | -10.7% |
| hv PMOS | 1.45, 1.7, 1.95, 2.2 | typical | 356 | -10.9% |
| hv PMOS, top segment 1.5 times | 1.55, 1.75, 1.95, 2.2 | typical | 428 | +3.6% |
| hv PMOS, top segment 1.5 times | 1.55, 1.75, 1.95, 2.2 | slow | 413 | +7.4% |
| hv PMOS, top segment 1.5 times | 1.55, 1.75, 1.95, 2.2 (band 3) | fast | 797 | +4.5% |

The NMOS rows show that a comb held still meets 8% at slow, where the taps on vdda gave -20.9%, so the comb's movement with vdda was the main cause of the miss.

## 2 Cause

The NMOS varactor sits on the substrate with its source and drain at vctrl, so its threshold carries the body effect of about 1.25 V of source to bulk. An AC run of one segment (3 GHz, taps at 2.0 V) put the middle of its C(V) step 0.83 V below its tap at every corner.

## 3 Fix

The varactors are hv PMOS devices with the gate on vctrl and source, drain and well tied together on the AC-coupled node. A segment's step then lies about 0.6 V below its tap and is wider, so taps of 1.55, 1.75, 1.95 and 2.2 V cover the window. The top segment is larger than the others, because the slope fell away at the top of the window with four equal segments. It was 1.5 times the others in these runs and is 1.7 times in the ring as built (note Band overlap of the first PMOS varactor ring). The top tap keeps 0.175 V from vdda at 2.375 V, which a weak-inversion PMOS mirror holds.
