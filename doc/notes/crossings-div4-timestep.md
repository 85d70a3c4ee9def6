# div4 bench at the hot fast and passive crossings

## 1 Failure

The div4 bench (hoarlo_vcobuf, both hoarlo_cmldiv2 stages, hoarlo_lvlshift and hoarlo_bias) gives no value at two of the four corner crossings in runs/crossings.txt. At each of them ngspice stops with "timestep too small" in the first input point (1.0 GHz), so div4_toggle and div4_top are not measured there. The same bench meets both rows at the slow and cold crossing (7.5 GHz, the end of its sweep) and at ff with res and cap wcs (8.93 GHz). The failing runs are listed in the following table (schematic, 2026-12-21).

| run | corner | stop | node or device |
|---|---|---|---|
| fast and hot at low supply | ff, 1.14 V, 2.375 V, 105 C, res, cap and hbt bcs | 0.274 ns | vcop |
| ss with res and cap bcs | ss, 1.14 V, 2.375 V, 105 C, res and cap bcs, hbt wcs | 2.834 ns | xbuf.tdiv |

vcop is the buffer's input node behind the 360 Ω source resistor, and xbuf.tdiv is the tail of the buffer's divider-side input pair. Both belong to hoarlo_vcobuf.

## 2 Cause

Not found. The following runs of the same bench narrow it down (schematic, 2026-12-21). The first three are signoff sim runs of bench div4, and the last two are the failing deck of the fast and hot crossing copied out of its run folder with one option changed.

| run | result |
|---|---|
| fast corner at 105 C, nominal supplies (--corner fast --at temp=105) | stops at 0.274 ns, vcop, as at low supply |
| ss with res and cap bcs at 25 C (--corner ss_passive_fast --at temp=25) | stops at 2.905 ns, xbuf.xq1 |
| fast corner at 0 C with 1.14 V and 2.375 V (--corner fast --at vdd=1.14 --at vdda=2.375) | runs, both rows met (7.5 GHz) |
| gear with KLU in place of the sparse solver | stops at 0.773 ns, vcop |
| trap with the sparse solver | stops at 0.274 ns, vcop |

The stop therefore comes with the temperature at ff and not with the low supply, and neither the solver nor the integration method cures it. It follows the kit's corner models: ff with bcs passives at 105 C, and ss MOS with bcs passives at 25 C and at 105 C. The fast corner (0 C) and the slow corner (105 C, wcs) run in CI without it. Whether the buffer itself misbehaves there or the simulator loses the step at an npn13G2 in it, as in the note Timestep too small in the div4 bench, was not settled, because the runs kept no waveforms.

## 3 Fix

Not mended, listed. The divide-by-4 has no figure at these two crossings until the bench runs there.
