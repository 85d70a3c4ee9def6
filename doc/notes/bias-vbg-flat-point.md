# Bias reference flat point

## 1 Failure

With one Vbe plus a PTAT drop, vbg was set to 1.20 V at 25 °C and rose by 0.54 mV/K (1.202 V at 25 °C, 1.245 V at 105 °C, typical process, probe run on the schematic).

## 2 Cause

The npn13G2 model has an activation energy of 1.056 eV, so the temperature-flat sum of one Vbe and a PTAT term lies near 1.04 V, not near 1.2 V.

## 3 Fix

The Vbe of the reference branch is multiplied by about 1.15 with two rhigh resistors across the transistor (Vbe multiplier), and R2 was trimmed again. The same probe run gives vbg of 1.2006 to 1.2021 V from 0 to 105 °C, and the output current falls from 50.1 to 49.2 µA over that range.
