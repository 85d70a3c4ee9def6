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

The ring's frequency is unchanged, and the bench miscounts its crossings. The vco deck at slow, band 23 and vctrl 0.5 V, run again with the bench's own step and stop time, gives the results in the following table.

| bias | fifth rising crossing | eighth | twelfth | crossings 5 to 8 | crossings 8 to 12 |
|---|---|---|---|---|---|
| earlier | 2.534 ns | 4.573 ns | 7.292 ns | 1.4713 GHz | 1.4713 GHz |
| present | 0.561 ns | 2.535 ns | 5.254 ns | 1.5196 GHz | 1.4713 GHz |

With the present bias the kick gives extra zero crossings of the differential output within the first nanosecond, so the fifth rising crossing still lies in the start-up transient and the period from the fifth to the eighth comes out short. The operating point of the bias is the same with either core (vbg 1.2082 against 1.2100 V, ib_vco 0.9424 against 0.9427 V), and its small difference is enough to change how the kicked ring starts.

## 3 Open

The vco bench times the ring from the fifth rising crossing after the kick, which assumes that the first four belong to the start. That assumption fails here, so the bench must skip the start by time or by amplitude rather than by count. The bench is not changed in this version, and vco_band_overlap at slow misses with the present bias until it is.
