# Timing window of the push bench

## 1 Failure

Single frequencies of the push bench moved by up to 3 MHz with the start of the run, and the pushing, a difference of two runs 50 mV apart, by up to about 60 MHz/V. A copy of the crossing fast and hot at low supply with the tap mirror on a fixed supply gave -41.3 MHz/V in the bench's window and +17.7 MHz/V in later windows of 10 ns runs (note Oscillator supply pushing at the fast, hot, low-supply crossing, section 2).

## 2 Cause

The bench timed three periods from the fifth to the eighth rising crossing of the differential output after the kick. The operating point leaves that output within about 1e-15 V of zero, and some runs had one or two rising crossings in their first few picoseconds while others had none. The window then started one or two cycles earlier, inside the ring's first periods, which read about 0.1% fast. In an 8 ns run of a copy of the push deck at typical (band 5, vctrl 1.2144 V, 2026-12-23, schematic, not kept), the third period after the kick read 3.2057 GHz against 3.2005 to 3.2006 GHz from the fifth period on.

## 3 Fix

Every run is now timed as in the vco bench. The start is skipped until the differential output first reaches 90% of its peak in the run, and the first full-swing period is skipped too, so the three periods run from the second to the fifth rising crossing after that point. A run that lacks the fifth crossing is run again three periods longer, at most twice, and a run whose output stays under 0.1 V fails. The step limit, trap integration and stop time are unchanged, so every run keeps at least 50 steps a period.

The tests run the bench's own control block on a stand-in oscillator whose swing grows as a logistic from 1.3e-4 of its final value, centred on 0.8 ns with a 0.1 ns time constant, and which runs 2% fast while its swing is small. Above nominal vdda it adds two 1 mV pulses in its first 25 ps, so that the run at vdda + 25 mV alone has two extra rising crossings. Run by these tests, the control block of the bench before the fix gave -224.5 MHz/V for a set pushing of -350 MHz/V and +251.0 MHz/V for +120 MHz/V, and that of commit 3f11b52 gave -350.14 and +119.95 MHz/V (pytest, 2026-12-23, stand-in). A stand-in still growing at the longest stop time must fail.

## 4 Runs

The push bench with the present window gave the figures in the following table (`signoff sim signoff/hoarlo.toml push --corner CORNER -j 1` for typical, slow and fast, and `signoff sim benches/hoarlo_crossings.toml push -j 1` with `--corner fast --at temp=105 --at vdd=1.14 --at vdda=2.375`, `--corner slow --at temp=0`, `--corner ss_passive_fast` and `--corner ff_passive_slow`, commit 3f11b52, 2026-12-23, schematic). The figures before are those of the same circuit with the old window, from note Oscillator supply pushing at the fast, hot, low-supply crossing, section 4.

| case | band | vctrl | pushing before | pushing | Kvco before | Kvco |
|---|---|---|---|---|---|---|
| typical | 5 | 1.2145 V | +1.23 MHz/V | +1.28 MHz/V | 485.35 MHz/V | 487.57 MHz/V |
| slow | 1 | 1.3201 V | +4.19 MHz/V | +2.76 MHz/V | 490.78 MHz/V | 494.06 MHz/V |
| fast | 10 | 1.2413 V | -3.48 MHz/V | -3.48 MHz/V | 452.30 MHz/V | 452.30 MHz/V |
| fast and hot at low supply | 9 | 1.3110 V | -20.18 MHz/V | -20.20 MHz/V | 449.65 MHz/V | 449.65 MHz/V |
| slow and cold | 2 | 1.2045 V | -5.46 MHz/V | -5.48 MHz/V | 512.60 MHz/V | 512.60 MHz/V |
| ss with res and cap bcs | 8 | 1.2570 V | +10.78 MHz/V | +10.77 MHz/V | | 409.19 MHz/V |
| ff with res and cap wcs | 3 | 1.3752 V | -20.83 MHz/V | -20.81 MHz/V | | 523.95 MHz/V |

The figures before at the two passive crossings come from copies of the push deck. Every run found its fifth crossing in its first try, each case took 7 to 9 transient runs, and each command took 18 to 46 s of CPU time for its one or two cases. Where a corner's own settings differ from those of the row vco_supply_pushing_hot_low (105 °C, 1.14 V and 2.375 V), the same command also ran that row on the corner's models. It gave -6.43 MHz/V at typical and -48.80 MHz/V on the models of ff with res and cap wcs.
