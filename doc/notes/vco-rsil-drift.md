# Ring frequency drift with rsil loads

## 1 Failure

With rsil collector loads the vco bench reached only 2.75 GHz at the top of band 0 at the slow corner (vco_high_edge needs 3.4 GHz), against 4.12 GHz at typical. The spread from typical to slow was -33%, twice the spread that the band plan allows for.

## 2 Cause

The ring is an RC ring, so its frequency goes as 1/(R·C). rsil has a temperature coefficient of +3100 ppm/K in the kit model, and the slow corner adds 80 K to the worst-case sheet resistance. Drift runs on the schematic at typical process, band 6 and a flat 50 µA bias gave the following frequencies. The rsil row is the earlier ring, with a 155 fF fixed cmim in place of 130 fF, at vctrl 1.277 V, and the rppd row is the present ring at its 3.2 GHz point, vctrl 1.307 V.

| load | 0 °C | 25 °C | 105 °C | drift |
|---|---|---|---|---|
| rsil | 3.231 GHz | 3.011 GHz | 2.480 GHz | -0.24 %/K |
| rppd | 3.234 GHz | 3.201 GHz | 3.084 GHz | -0.045 %/K |

With rsil the loop would use up 2% of tuning in about 8 K after calibration. A temperature-compensating varactor would have to cover 25% over the temperature range, which is more than the whole varactor range of the top band.

## 3 Fix

The ring loads (and the buffer loads) are rppd, whose body temperature coefficient is +170 ppm/K. The remaining drift comes mostly from the HBTs and the varactors. Over 0 to 105 °C it moves band 6 by 4.7%, which at its gain of 505 MHz/V is about 0.30 V of vctrl, inside the tuning left after calibration. No compensating varactor is needed. The drift deck was a development run and is not kept in the project.
