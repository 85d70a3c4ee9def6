# Oscillator supply pushing

## 1 Failure

The oscillator's frequency at the 3.2 GHz point falls by 328 to 370 MHz for every volt that vdda rises, about 0.7 times its Kvco at the same point. Slow changes of vdda therefore move the ring much as changes of vctrl would (Review of the first loop, finding F8, which estimated -430 MHz/V).

The push bench (benches/push.sp) runs the circuit of the vco bench: hoarlo_vco with hoarlo_vcobuf, the emitter-follower replicas of the divider and driver inputs, and hoarlo_bias supplying both bias currents. vctrl is held by a source to ground. At each corner the bench steps the band at vmid until the 3.2 GHz point lies nearest vmid, as the loop bench does, and finds that point by the secant method to within 0.03%. It then runs vctrl 50 mV either side of the point at nominal vdda, and vdda 25 mV either side of nominal at the point. Each run starts from its own operating point, kicks the ring and times three periods from the fifth to the eighth rising crossing. Every run after the first has the same step limit, 50 steps a period at 3.58 GHz, with trap integration. Pushing is the slope over the 50 mV of vdda, with its sign, and Kvco the slope over the 0.1 V of vctrl.

The results are listed in the following table (bench push at each corner, 2026-12-21, schematic, with a trial core of unit arrays in hoarlo_bias that is not part of this version).

| corner | band | vctrl | f at vdda - 25 mV | f at vdda + 25 mV | pushing | Kvco | pushing / Kvco |
|---|---|---|---|---|---|---|---|
| typical | 6 | 1.2928 V | 3.20903 GHz | 3.19166 GHz | -347.4 MHz/V | 498.2 MHz/V | -0.697 |
| slow | 2 | 1.3786 V | 3.20922 GHz | 3.19098 GHz | -364.8 MHz/V | 501.4 MHz/V | -0.728 |
| fast | 11 | 1.2931 V | 3.20831 GHz | 3.19191 GHz | -328.0 MHz/V | 480.5 MHz/V | -0.683 |

Runs of the same bench on the bias block of this version, whose core has one device a side (2026-12-21, schematic), gave -347.0, -369.8 and -328.2 MHz/V at typical, slow and fast, within 1.4% of the table.

The figure depends little on the bench's window and step. Copies of the bench at typical with one of them changed gave -343.5 MHz/V with the step limit halved, -346.8 MHz/V over nine periods and -347.6 MHz/V over periods 40 to 50 (about 13 to 16 ns), where the start-up drift has moved the point by 13 mV. These copies are not kept.

The bench takes 7 or 8 transient runs and 28 to 39 s of CPU time a corner on the shared design machine. The slow corner costs the most, because its operating points fall back to gmin stepping.

## 2 Cause

The varactor gates are biased through 49 kohm from taps at 0.7, 0.8, 0.9 and 1.0 times vdda, and the varactors' drain and source sit on vctrl. A rise of vdda raises every gate by 0.7 to 1.0 times as much, which has the effect of a fall of vctrl by about 0.85 times the step. In a diagnostic copy of the typical run with the top of the tap divider and the top tap held at nominal vdda by a separate source (not kept), the pushing was +17.1 MHz/V, so the taps account for about -364 MHz/V and the rest of the circuit for a small positive term.

The bench gives the pushing at low frequency, and the ring follows faster ripple only in part. The following runs were copies of the bench's circuit at typical, band 6 and 1.2923 V, with vdda driven by a step or a sine (2026-12-21, schematic, not kept). After a 25 mV step of vdda with a 50 ps edge, the frequency moved by about -20 MHz/V within the first nanosecond and by -244 MHz/V, 70% of the static figure, 22 to 30 ns after the step. The average varactor gate voltage followed the step within a nanosecond, so the slow part of the response does not come from the gate bias alone, and its cause was not isolated. The response to a 10 mV sine on vdda is listed in the following table, as the amplitude of the frequency's swing per volt of ripple and its phase against the ripple.

| ripple | taps | pushing | phase | sideband for 1 mV |
|---|---|---|---|---|
| 25 MHz | on vdda | 186 MHz/V | 137 degrees | -49 dBc |
| 100 MHz | on vdda | 156 MHz/V | 96 degrees | -62 dBc |
| 100 MHz | held | 111 MHz/V | 96 degrees | -65 dBc |

The static figure would give -55 dBc for 1 mV of 100 MHz ripple.

## 3 Fix

The varactor taps no longer come from vdda. They are a 20 µA copy of ib_vco, which hoarlo_bias makes as vbg over an rppd, run into an rppd ladder, so each tap is vbg times a resistor ratio. The copy is cascoded from vddd, turned around by a weak-inversion PMOS mirror and filtered (doc/notes/vco-design.md, section 1). The results of the push bench on the ring as built are listed in the following table (bench push at each corner, 2026-12-21, schematic). The band and vctrl differ from the table of section 1, because the ring's varactors changed (note Varactor taps above the headroom of a flat reference).

| corner | band | vctrl | f at vdda - 25 mV | f at vdda + 25 mV | pushing | Kvco | pushing / Kvco |
|---|---|---|---|---|---|---|---|
| typical | 5 | 1.2123 V | 3.2009 GHz | 3.2005 GHz | -8.3 MHz/V | 485.7 MHz/V | -0.017 |
| slow | 1 | 1.3136 V | 3.2017 GHz | 3.1989 GHz | -56.7 MHz/V | 492.8 MHz/V | -0.115 |
| fast | 10 | 1.2398 V | 3.2005 GHz | 3.2002 GHz | -6.0 MHz/V | 452.4 MHz/V | -0.013 |

The slow corner keeps the most pushing, because its top tap (2.2 V) leaves the PMOS mirror 0.15 to 0.2 V of drain voltage at 2.35 to 2.4 V, where its output current still depends on vdda. The push bench took 28 to 70 s of CPU time a corner on the shared machine.

The project's row vco_supply_pushing holds the static figure within ±100 MHz/V at every corner. By the static figure, 10 mV of 100 MHz ripple would then give at most -46 dBc, 11 dB under the specification's reference spur limit. The response to fast ripple was not run again on the new taps. The copy of section 2 with the taps held still pushed 111 MHz/V at 100 MHz through the ring's own paths, which the new taps do not change, so that figure stands as the expected one and is open.

## 4 Fast and hot at low supply

The corner crossing fast and hot at low supply (ff, 105 °C, vdd 1.14 V, vdda 2.375 V) misses the row with -128.25 MHz/V (`signoff sim signoff/hoarlo_crossings.toml push --corner fast --at temp=105 --at vdd=1.14 --at vdda=2.375 -j 1`, 2026-12-23, schematic). It is the mechanism of the slow corner, worse. At the 3.2 GHz point the top tap sits at 2.135 V, so xmto has 0.240 V of drain voltage against a saturation voltage of 0.231 V, and the top tap moves 0.38 V for every volt of vdda, against 0.176 V/V at slow, where the top tap sits at 2.111 V with 0.264 V of drain voltage against 0.220 V (copies of the push deck, 2026-12-23, schematic, not kept). The mirror is not in weak inversion at either corner.

Mirrors of 384 µm by 4 µm with xrtp cut to 59 kohm gave -20.18 MHz/V at this crossing and between -5.46 and +4.19 MHz/V at typical, slow, fast and slow and cold, and every vco row held at typical, slow and fast. They are in the circuit, and the duty bench gives the tap chain start values, without which sample 1 at slow and sample 6 at fast lost their operating points from the solver's zero start. The runs and the trials are given in note Oscillator supply pushing at the fast, hot, low-supply crossing.

The push bench now times each run from the output's swing rather than from a count of crossings after the kick (note Timing window of the push bench). With the mend it gave the figures in the following table (`signoff sim signoff/hoarlo.toml push --corner CORNER -j 1`, and benches/hoarlo_crossings.toml with the crossing's `--at` settings, commit 3f11b52, 2026-12-23, schematic).

| corner | band | vctrl | pushing | Kvco | pushing / Kvco |
|---|---|---|---|---|---|
| typical | 5 | 1.2145 V | +1.28 MHz/V | 487.57 MHz/V | +0.003 |
| slow | 1 | 1.3201 V | +2.76 MHz/V | 494.06 MHz/V | +0.006 |
| fast | 10 | 1.2413 V | -3.48 MHz/V | 452.30 MHz/V | -0.008 |
| fast and hot at low supply | 9 | 1.3110 V | -20.20 MHz/V | 449.65 MHz/V | -0.045 |
