# Saved start state of the loop decks

## 1 Design

The lock probe and the short run start from the last time point of a lead-in, a run of the whole transistor loop with the detector off and the host clock idle at mid-swing. The lead-in's wrnodev file gives every node, and the later decks hold each node at its value with `.ic` while ngspice solves the operating point, so the ring's phase, the divider states and the settled tail bias carry over. A deck from the state has no kick pulses. vctrl and c1top are set by each deck, with c1top kept at the same distance from vctrl as in the lead-in.

A run from the state continues the run it was saved from. The lead-in of 50 ns at typical (band 6, code 14, 2026-12-22, schematic) was continued for 30 ns from its state and compared with one run of 80 ns. The ring edges of the two agreed within 3.1 ps throughout, a fixed offset left by the first time step, and the means of ib_vco and vctrl over each 10 ns window agreed within 6 µV and 2.4 µV.

## 2 Failure

The lock probe usually needs vctrl a few mV away from the lead-in's value, because the fit probes read the ring during its start-up drift. With vctrl and c1top moved by 9 mV and every other node held at its saved value, vctrl fell back at once and averaged 1.34611 V over the first 10 ns against the 1.35396 V that was set, 1.1 mV from where it was saved (same deck and corner as above, 2026-12-22, schematic).

## 3 Cause

The kit's cap_cmim has an internal plate behind a 55 mΩ series resistor. The plates of C1 and C2 were held at their saved values, so the filter's charge stayed where it was saved and pulled vctrl back as soon as the operating point released it. The pump's dump amplifier and its Miller capacitors also follow vctrl.

## 4 Fix

The nodes of the loop filter and of the pump get their saved values as `.nodeset` start values only, and every other node keeps its `.ic`. The operating point then puts the plates on the new vctrl and c1top and settles the dump amplifier there. Leaving those nodes out altogether was tried first, and the operating point went into gmin stepping and had not converged after 8.9 CPU minutes, so it was stopped. With start values it converged in its first try.

With vctrl moved by 9 mV in this way, the ring ran 4.86 MHz faster than the continuation at the saved vctrl (540 MHz/V), and its drift between 10 ns windows was -0.118, -0.078 and -0.050 MHz at 71, 75 and 79.5 ns after the ring's start, against -0.104, -0.060 and -0.028 MHz without the move. ib_vco agreed within 1 µV.

At slow the operating point of a deck started from the saved state goes through dynamic gmin stepping, which costs about 6 CPU minutes a deck (bench loop, slow, 2026-12-22, schematic). It did so with vctrl at its saved value as well, with the bias block's nodes given start values only, and with no `.ic` on the nodes that the deck's sources drive, so none of those is the cause. At typical it converged at once.
