# Ring oscillator and buffers

## 1 Design

hoarlo_vco is a three-stage differential ring of npn13G2 pairs. Each hoarlo_ring_stage has rppd collector loads of 360 ohm and a 2 mA hv NMOS tail, mirrored 40 to 1 from the diode that takes ib_vco. The stage is non-inverting, so the first stage takes the last stage's outputs crossed. The ring is an RC ring: the frequency is set by the load resistance and the capacitance on each node, and the tail current sets only the swing (about 0.35 V single-ended at the ring nodes).

Every ring node carries a fixed cmim of 130 fF, a 15 fF wire estimate, the varactors and one side of the band bank. The varactors are four hv NMOS segments on each node, each coupled through an 84 fF cmim, with drain and source on vctrl and the gate biased through 49 kohm from taps at 0.7, 0.8, 0.9 and 1.0 times vdda. The taps place the C(V) steps of the segments 0.25 V apart, so the frequency rises almost linearly with vctrl between about 0.9 V and 1.6 V. The bank has five binary bits of cmim pairs (15 fF unit, about 0.053 of the minimum node capacitance) switched across the stage by lv NMOS devices. With a bit clear, its switch sees about 0.6 V on drain and source through 100 kohm, so no junction forward-biases under the ring swing. An AC run of a copy of bits 0 and 4 at typical (schematic, a development deck that was not kept) gave 253 fF a side with the bits set and 22.9 fF with them clear, an on/off ratio of 11, with a Q of 15 at 4 GHz in the on state. vco_en low pulls the tail mirror gate to ground and stops the ring.

hoarlo_vcobuf holds two identical CML buffers (npn13G2 pairs, 300 ohm rppd loads, 1.2 mA each from a 24 to 1 mirror of ib_buf), one for the divider and one for the output driver.

## 2 Ports

The ports of hoarlo_vco and hoarlo_vcobuf follow the project's port contract. hoarlo_ring_stage is used only inside hoarlo_vco, and its ports are listed in the following table.

| port | function |
|---|---|
| inp, inn | ring input |
| outp, outn | ring output |
| bias | tail mirror gate (ib_vco) |
| vctrl | varactor control |
| band0 to band4 | bank switch gates, vddd level |
| hold0 to hold4 | off-switch bias, 0 V with the bit set and about 0.6 V with it clear |
| vg0 to vg3 | varactor gate bias taps |
| vdda, vss | supply, ground |

## 3 Tuning

The vco bench (benches/vco.sp) runs all 32 bands at vctrl = 0.5 V and vdda - 0.5 V, with the ring loaded by hoarlo_vcobuf, whose outputs drive emitter-follower replicas of the divider and driver inputs, and with hoarlo_bias supplying both bias currents. Overlap is the top of band k+1 less the bottom of band k, over the mean of the two, in percent. Kvco is the slope from 1.15 V to 1.35 V, and its deviation is the worst 0.1 V slope between 0.95 V and 1.55 V against the secant from 0.9 V to 1.6 V. The results of the vco bench at each corner (2026-12-20, schematic) are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (band 31, 0.5 V) | 1.5047 | 1.2351 | 1.8362 |
| fmax_ghz (band 0, vdda - 0.5 V) | 4.5137 | 3.6287 | 5.5924 |
| lowest overlap_pct | 4.98 | 4.32 | 5.87 |
| kvco_b00 (MHz/V) | 845 | 637 | 1077 |
| kvco_b16 (MHz/V) | 251 | 195 | 331 |
| kvco_b31 (MHz/V) | 124 | 97 | 163 |
| worst Kvco deviation, bands 0, 16, 31 | -9.1% | -20.9% | +19.0% |
| bench CPU time (shared machine) | 6.1 min | 7.8 min | 5.3 min |

The Kvco deviation misses 8% at every corner, at typical by 1.1% on band 31. The varactor taps follow vdda and the varactor threshold moves with process and temperature, so the linear span shifts by about 0.1 V at the slow and fast corners and one end of vmid ± 0.3 V falls on the edge of the comb. The slope at 0.1 V steps also carries a measurement scatter of a few percent.

## 4 Operating point for 3.2 GHz

The mode 3 operating point at typical was found by a development deck with the bench's circuit, which steps the band at vmid, searches vctrl by the secant method and measures the slope 0.1 V wide across the point. It is listed in the following table.

| quantity | value |
|---|---|
| band nearest 3.2 GHz at vmid | 6 (3.173 GHz at vmid) |
| vctrl for 3.2 GHz | 1.307 V |
| Kvco at that point | 505 MHz/V |
| hoarlo_vco supply current (vdda) | 6.30 mA |
| hoarlo_vco supply current (vddd) | 29 µA |
| hoarlo_vcobuf supply current (vdda) | 2.49 mA |

## 5 Temperature

The drift at the mode 3 point, typical process and a flat 50 µA bias is -0.045 %/K (3.234 GHz at 0 °C, 3.201 GHz at 25 °C and 3.084 GHz at 105 °C, schematic, from a development deck that was not kept, so these figures cannot be rerun until the drift deck of the temperature hold exists). Over the whole temperature range that is 4.7%, or 0.30 V of vctrl at 505 MHz/V. At slow the same drift is about 0.40 V of vctrl. A loop calibrated at one end of the range with its lock point 0.27 V from vmid would need vctrl past the varactors' linear span at the other end, so the lock point's allowed distance from vmid, the band step and a drift-tracking varactor tap must be set together. That work and the run that holds lock across the range are open (temperature_hold in the open items).
