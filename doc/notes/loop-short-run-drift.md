# Ring drift at the start of the short run

## 1 Failure

The short run starts from a DC operating point, and the ring's frequency is still falling when the step reaches the detector. The short run now prints this drift as short_ring_drift_mhz. Holding the ring's tail bias at its settled value in the operating point was tried as a cheap fix, and it changed nothing.

The trial used the ring deck of the jitter estimate (hoarlo_vco with hoarlo_vcobuf, the clock followers and hoarlo_bias), at typical, band 6 and vctrl 1.3448 V held by a source, for 120 ns at 6.06 ps (2026-12-21, schematic). It was run once from the DC operating point and once with `.ic v(ib_vco)` at the mean of ib_vco over 80 to 120 ns. The two runs are listed in the following table, with each 10 ns window against the window before it.

| window | frequency | drift from DC start | drift with ib_vco held | ib_vco |
|---|---|---|---|---|
| 12 to 22 ns | 3.21334 GHz | -4.351 MHz | -4.357 MHz | 0.93246 V |
| 22 to 32 ns | 3.21136 GHz | -1.979 MHz | -1.981 MHz | 0.93166 V |
| 32 to 42 ns | 3.21046 GHz | -0.899 MHz | -0.900 MHz | 0.93126 V |
| 42 to 52 ns | 3.21007 GHz | -0.384 MHz | -0.385 MHz | 0.93105 V |
| 52 to 62 ns | 3.20991 GHz | -0.161 MHz | -0.162 MHz | 0.93095 V |
| 72 to 82 ns | 3.20984 GHz | -0.012 MHz | -0.013 MHz | 0.93087 V |

## 2 Cause

ib_vco is 0.930837 V in the DC operating point and 0.930845 V when settled in oscillation, so the operating point already holds it at its running value. The ring's start pushes it up by about 1.6 mV, and it then decays with a time constant of about 13 ns. The drift falls below 0.2 MHz a window only about 55 ns after the ring starts, while the short run's step reaches the detector about 16 to 26 ns after it.

## 3 Fix

Not made. A start value for ib_vco cannot remove a disturbance that the ring's own start makes. Either the short run and its lock probe start from a full transient state of a settled run at the same corner, band and vctrl (every node, the ring's phase and the divider states included), or both get a lead-in of about 60 ns before the detector is enabled. The lead-in adds about 40 ns at 6.25 ps to each of the two or three decks, about 6,400 steps each, which is about 3 CPU minutes a deck on an idle core and twice that under full load. Both must be measured again once the ring's tail filter is in, because the filter sets this time constant.
