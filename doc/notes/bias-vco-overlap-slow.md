# vco bench at slow on the eight-instance bias core

## 1 Failure

With the bias core of eight instances a side, the vco bench at slow misses vco_band_overlap: the least overlap is 0.85 % against 3 % (`signoff sim signoff/hoarlo.toml vco --corner slow`, schematic, 2026-12-21). The same bench on the earlier bias gives 4.32 % in a run of the same day. Both runs are compared in the following table.

| point | earlier bias | present bias |
|---|---|---|
| band 23, vctrl 0.5 V | 1.4713 GHz | 1.5196 GHz |
| band 27, vctrl 0.5 V | 1.3436 GHz | 1.3925 GHz |
| band 29, vctrl 0.5 V | 1.2874 GHz | 1.3365 GHz |
| kvco_b16 | 194.8 MHz/V | 182.5 MHz/V |
| vco_low_edge, vco_high_edge | 1.2351, 3.6287 GHz | 1.2374, 3.6280 GHz |

The other 61 band points agree within 0.2 %, and most within 0.03 %. The three points above read 3.3 to 3.8 % high, each above the band before it, and the slope of band 16 moves from -20.3 % to +26.0 % of its secant through a 0.11 % change at one gain point.

## 2 Cause

The cause is not found. The operating point of that deck holds the bias in its normal state with either core (vbg 1.2082 against 1.2100 V, ib_vco 0.9424 against 0.9427 V), and a single ring run at vctrl 0.5 V gives the same frequency with either (3.1060 against 3.1059 GHz). Note that in that run the band code was not applied, so the failing bands themselves were not rerun. Isolated points that jump by a few percent suggest the measurement rather than the ring, for example a crossing that falls after the run's fixed stop time, where a failed measurement keeps its old value, but this is not shown.

## 3 Open

No fix is made. The bias change must not be taken into a version whose vco bench misses at slow until the cause is known.
