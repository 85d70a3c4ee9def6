# div4 bench top band at the crossings

## 1 Failure

The div4 bench takes the oscillator's top band from a table of the three sign-off corners, chosen by the value of vdda (4.509 GHz at 2.5 V, 3.627 GHz at 2.375 V, 5.584 GHz at 2.625 V). At a crossing the supply no longer tells the corner, so div4_toggle is held to another corner's band. The top band that the vco bench measured at each crossing and the band that the div4 bench would use are listed in the following table (runs/crossings.txt, schematic).

| crossing | vco fmax_ghz | band used by div4 | need used (GHz) | need from the measured band (GHz) |
|---|---|---|---|---|
| slow and cold | 3.828 | 3.627 | 5.10 | 5.10 |
| fast and hot at low supply | 5.229 | 3.627 | 5.10 | 6.54 |
| ss with res and cap bcs | 4.808 | 3.627 | 5.10 | 6.01 |
| ff with res and cap wcs | 4.142 | 5.584 | 6.98 | 5.18 |

The need is 1.25 times the top band and never less than 5.1 GHz. At the two crossings whose need is understated the bench stopped before any point (note div4 bench at the hot fast and passive crossings), so no verdict was given on the wrong need. div4_top is a fixed 7.0 GHz and is not affected.

## 2 Cause

The table in the bench's control block is keyed on vdda alone.

## 3 Fix

Not mended, listed. The bench needs the corner's top band from something that names the corner, for example the process and temperature as well as vdda, before its div4_toggle figure at a crossing can be read against the right need.
