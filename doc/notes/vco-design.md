# Ring oscillator and buffers

## 1 Design

hoarlo_vco is a three-stage differential ring of npn13G2 pairs. Each hoarlo_ring_stage has rppd collector loads of 360 ohm and a 2 mA hv NMOS tail, mirrored 40 to 1 from the diode that takes ib_vco. The stage is non-inverting, so the first stage takes the last stage's outputs crossed. The ring is an RC ring: the frequency is set by the load resistance and the capacitance on each node, and the tail current sets only the swing (about 0.35 V single-ended at the ring nodes).

Every ring node carries a fixed cmim of 100 fF, a 15 fF wire estimate, the varactors and one side of the band bank. The varactors are four hv PMOS segments on each node with the gate on vctrl. Source, drain and well of a segment are tied together, coupled to the ring node through a cmim of four times the varactor and biased through 49 kohm from a tap. A segment's C(V) step lies about 0.6 V below its tap, where the hv NMOS on the substrate used before needed 0.83 V, so the comb reaches the top of the window with taps of 1.55, 1.75, 1.95 and 2.2 V. The top segment is 1.7 times the size of the others, because no segment lies above it. The well of each segment is counted as an estimated 6 fF (9 fF for the top one) to the substrate. The bank has five binary bits of cmim pairs (15 fF unit, about 0.053 of the minimum node capacitance) switched across the stage by lv NMOS devices. With a bit clear, its switch sees about 0.6 V on drain and source through 100 kohm, so no junction forward-biases under the ring swing. An AC run of a copy of bits 0 and 4 at typical (schematic, a development deck that was not kept) gave 253 fF a side with the bits set and 22.9 fF with them clear, an on/off ratio of 11, with a Q of 15 at 4 GHz in the on state. vco_en low pulls the tail mirror gate to ground and stops the ring.

The taps are a 20 µA copy of ib_vco, which hoarlo_bias makes as vbg over an rppd, into an rppd ladder, so each tap is vbg times a resistor ratio and holds still when vdda moves. The copy is cascoded from vddd, and a weak-inversion PMOS mirror of 96 µm by 4 µm turns it around, so the top tap keeps 0.175 V of headroom at 2.375 V. The PMOS mirror gate is filtered to vdda (200 kohm and 1 pF) and each tap through 200 kohm and 1 pF to ground. The tail mirror gate tailg is filtered from the diode by 20 kohm and 10 pF, which with the tail gates gives a time constant of about 0.3 µs, so the flicker noise of the diode and of the bias block reaches the tails only below about 0.5 MHz.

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

The vco bench (benches/vco.sp) runs all 32 bands at vctrl = 0.5 V and vdda - 0.5 V, with the ring loaded by hoarlo_vcobuf, whose outputs drive emitter-follower replicas of the divider and driver inputs, and with hoarlo_bias supplying both bias currents. Overlap is the top of band k+1 less the bottom of band k, over the mean of the two, in percent. Kvco is the slope from 1.15 V to 1.35 V, and its deviation is the worst 0.1 V slope between 0.95 V and 1.55 V against the secant from 0.9 V to 1.6 V. The results of the vco bench at each corner (2026-12-21, schematic, ring with PMOS varactors) are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (band 31, 0.5 V) | 1.4864 | 1.2241 | 1.8065 |
| fmax_ghz (band 0, vdda - 0.5 V) | 4.3852 | 3.5432 | 5.3975 |
| lowest overlap_pct | 4.37 | 3.66 | 5.11 |
| kvco_b00 (MHz/V) | 757 | 545 | 1011 |
| kvco_b16 (MHz/V) | 220 | 163 | 298 |
| kvco_b31 (MHz/V) | 108 | 92 | 146 |
| worst Kvco deviation, bands 0, 16, 31 | -4.6% | -32.0% | -9.0% |

Every vco row is met at every corner. The Kvco deviation meets 8% at typical and misses it at fast by 1 point and at slow on bands 16 and 31, where a single gain point sits off the line of its neighbours (note Oscillator gain not flat at the slow and fast corners). The top band at slow keeps 4% above 3.4 GHz.

## 4 Operating point for 3.2 GHz

The table below is of the ring with NMOS varactors on taps from vdda. On the present ring the push bench finds the 3.2 GHz point at typical in band 5 at 1.2123 V with 486 MHz/V (bench push, typical, 2026-12-21, schematic), and the supply currents were not measured again. The mode 3 operating point of the earlier ring was found by a development deck with the bench's circuit, which steps the band at vmid, searches vctrl by the secant method and measures the slope 0.1 V wide across the point. It is listed in the following table.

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
