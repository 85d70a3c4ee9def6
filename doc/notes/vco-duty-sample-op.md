# Duty bench sample without an operating point

## 1 Failure

On the ring with PMOS varactors, flat-reference taps and the filtered tail gate, sample 9 of the duty bench at typical stopped before its transient ("Transient op failed, timestep too small"), after dynamic gmin stepping, true gmin stepping and source stepping had all failed (`signoff sim signoff/hoarlo.toml duty --corner typical -j 1`, 2026-12-21, schematic). The row output_duty is therefore not measured at typical. The other nine samples gave duty_pct from 49.31% to 51.68%, against 48.5% to 51.8% on the ring before. The bench took 566 CPU seconds for the ten samples.

## 2 Cause

The failing run was made on netlists that held the earlier bias core, with a single HBT instance (xbias.xq1) where the present core has eight unit instances a side. The ring, its taps and its tail filter were the same as in the present design. The kit draws one area mismatch per npn13G2 instance, so draw 9 of the earlier core is not a draw of the present one. ngspice names xbias.xq1 as the device where the stepping methods stop, and the singular matrix that true gmin stepping reports is in the driver's resistor (xdrv.xrpp).

The ring's new nodes are not the cause. The operating point of sample 9 on the earlier core was run again with start values on the tap chain (vt0 to vt3, vg0 to vg3), the PMOS mirror gate (ntp, ntpf), the cascode node (ntc) and the filtered tail gate (tailg), taken from the solved operating point of sample 8 at typical. It failed the same way, in the same device.

## 3 Fix

No start value is added, because the failure does not occur on the present design. With the bias core of eight unit instances a side and the duty bench unchanged, sample 9 at typical converges by dynamic gmin stepping, and all ten samples run (`signoff sim signoff/hoarlo.toml duty --corner typical`, 2026-12-21, schematic). The duty bench now times the ring from the first swing at 90% of its peak (see the note on the vco bench at slow on the eight-instance bias core). The ten samples at each corner give the duty ranges in the following table (`signoff sim signoff/hoarlo.toml duty`, at each corner, 2026-12-21, schematic).

| corner | duty_pct | duty_ring_pct | duty_buf_pct | freq_ghz | band_code | CPU time |
|---|---|---|---|---|---|---|
| typical | 48.834 to 51.521 | 49.114 to 50.375 | 48.801 to 51.115 | 3.2199 to 3.3324 | 4 to 5 | about 9 min (wall) |
| slow | 48.423 to 52.212 | 48.978 to 50.481 | 48.589 to 51.332 | 3.2824 to 3.3353 | 0 | 8.3 min |
| fast | 48.991 to 51.268 | 49.209 to 50.319 | 48.901 to 51.009 | 3.207 to 3.3005 | 9 to 10 | 9.1 min |

Every sample at every corner found its operating point without an error, and output_duty (45 to 55%) is met in every sample. At typical the same ten samples with the earlier crossing rule gave duty_pct from 48.834 to 51.521 as well, and no sample moved by more than 0.002 points.
