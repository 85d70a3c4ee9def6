# Hoarlo

Hoarlo is an integer-N charge-pump PLL in IHP SG13G2 that clocks the PHY of a stacked-memory interface. It multiplies a 100 MHz reference, received through 50 ohm, to a differential CML clock of 2.0, 2.4, 2.8 or 3.2 GHz (N = 20, 24, 28 or 32) into 40 fF a side. The analog blocks run from 2.5 V and the CMOS blocks from 1.2 V, both 5% either way, over 0 to 105 °C. Every analog block is a hand-written SPICE subcircuit on the kit's devices. The control logic, hoarlo_ctrl, is synthesisable SystemVerilog on the reference clock (doc/ctrl.md), and a real-number SystemVerilog model of the analog blocks runs around it in Icarus (doc/model.md). The drawn divider is not built yet.

## 1 Block diagram

```
 ref_in --[refrx]--ref_clk--+--[pfd]--up/dn--[cp]--vctrl--[lpf]
 (50 ohm)                   |    ^                  |
                            |    | fb_clk           v
                   [control pins]|           [vco: 3 ring stages,
                    band, icp,   |            band bank, varactors]
                    mode, preset |                  |
                            [div58 + retime]  [vcobuf]---[cmldrv]--clk_p/clk_n
                                 ^                  |
                              div4_clk              v
                           [lvlshift]<--[cmldiv2]<--[cmldiv2]
```

The blocks are listed in the following table. hoarlo_bias feeds every CML block with a 50 µA reference current and the pump with a temperature-flat voltage.

| cell | file | function |
|---|---|---|
| hoarlo_bias | spice/hoarlo_bias.spice | delta-Vbe core of unit HBT arrays with start-up, vbg, seven 50 µA outputs, ready |
| hoarlo_refrx | spice/hoarlo_refrx.spice | 50 ohm termination, AC coupling, self-biased receiver with hysteresis |
| hoarlo_pfd | spice/hoarlo_pfd.spice | tristate PFD of kit flip-flops, lock-window flag, missing-reference guard |
| hoarlo_cp | spice/hoarlo_cp.spice | current-steering pump, two matched CMOS switch drives, 6-bit DAC, preset ladder, level shifters |
| hoarlo_lpf | spice/hoarlo_lpf.spice | R = 12.5 kohm, C1 = 30.7 pF, C2 = 1.00 pF drawn |
| hoarlo_ring_stage | spice/hoarlo_ring_stage.spice | npn13G2 ring stage with hv PMOS varactors and 5-bit band bank |
| hoarlo_vco | spice/hoarlo_vco.spice | three ring stages, the filtered tail mirror and the varactor taps from the ring bias |
| hoarlo_vcobuf | spice/hoarlo_vcobuf.spice | CML buffers to the divider and to the driver |
| hoarlo_cmldiv2 | spice/hoarlo_cmldiv2.spice | HBT CML master-slave divide-by-2, used twice |
| hoarlo_lvlshift | spice/hoarlo_lvlshift.spice | CML divide-by-4 output to 1.2 V CMOS |
| hoarlo_div58 | spice/hoarlo_div58.spice | divide-by-5 to 8 of kit cells, retimed, gated prescaler |
| hoarlo_cmldrv | spice/hoarlo_cmldrv.spice | CML output driver into 40 fF a side |
| hoarlo_pll | spice/hoarlo_pll.spice | top level |
| hoarlo_ctrl | rtl/hoarlo_ctrl.sv and the other files of rtl/ | start-up sequencer, band search, Kvco count and pump trim, lock and loss-of-lock detection, loss of reference, registers |

## 2 Results

The figures below come from schematic simulations (no layout is drawn yet) at the kit's typical, slow and fast corners (slow: ss, 2.375 V and 1.14 V, 105 °C; fast: ff, 2.625 V and 1.26 V, 0 °C). They come from the clean-clone CI run of commit 98903b3 on 2026-12-22, with the model_agreement, reference_spur, vco_supply_pushing, relock and jitter rows from the clean-clone CI run of commit 48c7276 on 2026-12-23 (`.ci/run`, which runs `signoff run signoff/hoarlo.toml`, report in build/signoff/hoarlo/report.json), whose circuits are those of this version. Rows that are not met, or that wait for the divider layout or the flow, are listed with their reasons in signoff/pending. The rows of the specification are listed in the following table.

| row | limit | typical | slow | fast | source (bench) |
|---|---|---|---|---|---|
| vco_low_edge (GHz) | at most 1.9 | 1.486 | 1.224 | 1.806 | vco |
| vco_high_edge (GHz) | at least 3.4 | 4.384 | 3.542 | 5.397 | vco |
| vco_band_overlap, least of 31 pairs (%) | at least 3 | 4.36 | 3.65 | 5.11 | vco |
| reference_spur (dBc) | at most -35 | -62.3 | -69.0 | -61.0 | spur |
| output_duty, 10 mismatch samples (%) | 45 to 55 | 48.8 to 51.5 | 48.4 to 52.2 | 49.0 to 51.3 | duty |
| power_3g2 (mW) | at most 60 | 38.5 | | | power |
| lock_typical, lock_every_corner | locked | locked | locked | locked | loop |
| model_agreement (%) | at most 20 | 7.24 | 8.78 | 4.64 | loop |
| loop_bandwidth, after trim, modes 0 to 3 (MHz) | 1.9 to 3.1 | 2.40 to 2.47 | 2.31 to 2.53 | 2.59 to 2.68 | model |
| phase_margin, after trim, modes 0 to 3 (deg) | at least 55 | 64.66 to 64.74 | 64.88 to 65.00 | 63.66 to 63.83 | model |
| jitter_3g2, estimate (ps rms) | at most 8 (stretch 6) | 3.88 | | | model |
| cold_start, modes 0 to 3 (µs) | at most 25 | not met (vco_tap_start) | not met (vco_tap_start) | not met (vco_tap_start) | model |
| relock, 12 mode changes (µs) | at most 4 | not met (vco_tap_start) | not met (vco_tap_start) | not met (vco_tap_start) | model |
| divider added jitter, estimate (fs rms) | at most 200 at slow | | 67 (82 kick-scaled) | | div_noise and budget, not the row's model |
| logic_bench, failed checks | 0 | 0 | | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic |
| logic_routed, logic_slack | | open | | | flow, not built |

The cold_start and relock rows are not met on the circuit. Their figures (16.98 to 17.76 µs and up to 2.51 µs) and the loop figures are for a ring that starts at its operating point. Measured on transistors, the oscillator's tap chain starts with the ring and leaves it 22% slow 0.5 µs after vco_en at typical, so the calibration counts a moving ring. With that start, some cold starts at every corner find no lock or lock outside the 0.5 to 2.0 V window, and a relock into a mode whose codes such a calibration stored recalibrates and misses 4 µs (open item vco_tap_start). The model figures come from the model bench, which measures the blocks on transistors at the corner, fits the real-number model to them and runs the model with the real logic in Icarus (doc/model.md). They are model figures fitted to the schematic. Bandwidth and phase margin come from the loop's equations with the fitted gain at each mode's lock point, the loop's delay (divider and detector-to-pump, 1.55, 2.15 and 1.19 ns at typical, slow and fast) as exp(-s tau), and the pump current of the code that the trim law gives at the preset taps measured at the corner (codes 22, 19, 15 and 14 at typical, 21, 17, 16 and 14 at slow, 25, 22, 18 and 16 at fast). The filter is R 12.5 kΩ, C1 30.7 pF and C2 1.00 pF drawn, so 1 + C1/C2 with the varactor and wire load on vctrl is at least 18.5 (note Phase-margin headroom of the loop filter). The jitter is an estimate from simulated sensitivities and device noise (doc/jitter.md): at typical the ring gives 3.39 ps, the noise on the ring's bias current 1.13 ps and the pump 0.54 ps of it, with the host reference's phase noise assumed as stated there; its closed-loop transfers leave out the loop's delay.

The temperature hold, a row of the project's own (temperature_hold), runs in the model bench at slow and fast (doc/model.md, section 7). The bench fits the ring again at the other end of 0 to 105 °C with the corner's own models and supplies, calibrates each mode at either end and sweeps the die temperature to the other end in 100 µs, far faster than a die heats. Calibrated at 105 °C at slow and at 0 °C at fast every mode held. Calibrated at 0 °C at slow, modes 1, 2 and 3 lost lock at 82.3, 97.9 and 104.7 °C, and calibrated at 105 °C at fast, modes 1, 2 and 3 lost lock at 16.4, 31.1 and 11.8 °C, because the band could not reach the mode's frequency at the far end (note Lock lost across the temperature range). The row is not met and stands in signoff/pending.

The logic figures come from the logic bench, which runs the 48 cases of benches/logic/tb_hoarlo.sv with the logic around the real-number model and a parameter set of the typical corner computed from closed forms, design values and the block benches' figures (benches/logic/typical.params), and the reset test benches/logic/tb_reset.sv (doc/ctrl.md). The logic fault of the sign-off run, a lock detector that demands exactly the target count, is caught.

The loop figures are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| settling run: static phase, spread, drift (ps) | -1.09, 2.28, -1.07 | 13.52, 5.26, -2.29 | -7.73, 1.02, -0.23 |
| settling run: settled after the step (ns) | 632.5 | 592.5 | 592.5 |
| short run: ring drift before the first compared edges (MHz) | -0.156 | -0.048 | -0.146 |
| short run: start error (ps) | -0.28 | -0.52 | 2.62 |
| short run: ring cycles a reference period | 32 in each | 32 in each | 32 in each |
| short run: step corrected in ten cycles (ps) | -512.7 to -179.7 | -510.5 to -206.8 | -504.9 to -140.5 |
| short run against the settling aid, largest difference (% of the step) | 11.98 | 16.45 | 8.77 |
| model against the short run, step_error_pct (%) | 7.98 | 9.95 | 4.93 |
| CPU minutes: fit, settling, lead-in, short run, model | 1.11, 11.38, 6.00, 13.28, 0.38 | 1.07, 11.23, 6.49, 18.92, 0.35 | 1.22, 11.03, 6.84, 14.86, 0.33 |
| wall time of the bench (minutes) | 25.0 | 30.7 | 27.3 |

After the oscillator's fit the settling run and the transistor run go side by side, one ngspice process each. The settling run keeps the bias, receiver, detector, pump and filter on transistors, and its oscillator and CML dividers are one phase-domain bench aid, fitted to the transistor oscillator at that corner by open-loop probes. The short run is ten reference cycles on transistors alone, started in lock. The lock probe and the short run start from the last point of a 60 ns lead-in of the whole transistor loop with the detector off, because from a DC operating point the ring's frequency drifts by several MHz over the first 50 ns while its tail bias settles (note Ring drift at the start of the short run). A drift over 0.2 MHz between the last two 10 ns windows before the detector's first compared edges, or a start error over 25 ps, fails the bench. The model is fitted in the same run and run with the short run's band and pump code, and step_error_pct is the largest difference of the two step responses over the ten cycles, in percent of the 0.5 ns step. loop.locked is the conjunction of settling_locked, settling_count_ok, the drift and start checks, short_count_ok, short_correction_ok and a short-run correction within 20% of the settling aid's. A verdict is refused on a settling run that is still drifting (more than 5 ps between the means of its last two 16-cycle halves).

The whole transistor loop at typical (bench loop_whole, `make loop-whole`) on the present pump locked: static phase -46.3 ps, spread 4.2 ps, drift -3.2 ps, settled 972.5 ns after the step, in 138.3 CPU minutes, 30.0 ms a step in its main run (commit 491fec8, 2026-12-22, schematic, runs/loop_whole_typical.txt). It ran on the filter before the one with phase-margin headroom and was not run again on the present filter. That is over 30 minutes a corner, so CI judges lock on the two runs that the specification allows in its place. The first whole run, on the pump before its level shifters were replaced, is recorded in runs/loop_whole_typical_first.txt (locked 0).

The divider's added jitter is an estimate from simulated device noise and sensitivities (bench div_noise and the budget `python3 -m hoarlo.divjitter`, doc/divider_jitter.md), because ngspice has no periodic noise analysis. Those runs fed the divider's and the level shifter's bias from resistors rather than from hoarlo_bias, and loaded the stage with its 8 fF top-level wire and hoarlo_lvlshift (67 fs at slow, 82 fs after the kick check; bench div_noise, slow, 2026-12-22, schematic, estimate). The figure is not yet the row's, which comes from the model bench on the extracted divider.

The rows of the project's own are run by CI at every corner and are listed in the following table.

| row | limit | typical | slow | fast | source (bench) |
|---|---|---|---|---|---|
| vco_supply_pushing (MHz/V) | -100 to 100 | +1.28 | +2.76 | -3.48 | push |
| pump_charge_skew (ps) | -20 to 20 | 3.13 | -8.65 | 5.67 | cp |
| pump_pulse_margin, reset width less shortest passed pulse (ps) | at least 100 | 276 | 373 | 147 | cp |
| pump_match, codes 12 and 25 over the window (%) | -5 to 5 | 0.36 | 0.35 | 0.43 | cp |
| pump_vdda_current (µA) | at most 600 | 477 | 401 | 560 | cp |
| bias_ready, copies with ready low 5.5 µs after the supplies, 10 mismatch samples | 0 | 0 | 0 | 0 | bias |
| bias_ready_kick, largest vbg move at a ready trip (mV) | at most 5 | 2.35 | 1.73 | 2.69 | bias |
| refrx_quiet, ref_clk edges with the reference stopped | 0 | 0 | 0 | 0 | refrx |
| div4_toggle, exact division from 1.0 GHz to 1.25 times the top band, at least 5.1 GHz | 1 | 1 | 1 | 1 | div4 |
| div4_top, highest input of an unbroken sweep (GHz) | at least 7.0 | 7.5 (end of sweep) | 7.5 (end of sweep) | 8.93 (end of sweep) | div4 |
| div58_runt, no fb_clk pulse shorter than a div4_clk period | 1 | 1 | 1 | 1 | div58 |
| div58_prescaler, gated prescaler count | 1 | 1 | 1 | 1 | div58 |
| temperature_hold, every mode held from either end | 1 | | 0 | 0 | model |

The bias core has eight unit HBT instances a side, and the ready filter has its own gate line. Over ten mismatch samples at each corner vbg has a sigma of 7.2, 8.9 and 6.7 mV at typical, slow and fast, and the highest rising trip of the vdda monitor is 2.279 V at slow. The oscillator takes its varactor taps from a copy of the vbg-derived ring bias through RC filters, with hv PMOS varactors and a filtered tail gate. The pump's up side is a DAC of gate-switched units with a replica amplifier on quiet copies of the bias lines (note Replica amplifier of the pump too slow for a code change, section 3). The other block benches (pfd, guard, cmldrv) print their figures when run alone (`make sim BENCH=guard CORNER=slow`), and the design notes in doc/notes/ give theirs with the runs that made them.

The shortest bench of every block ran once outside CI at the four crossings that the specification's ranges allow (`make crossings`, runs/crossings.txt, 2026-12-23, schematic; benches/hoarlo_crossings.toml holds the two crossings whose passives change). The vco, push and div4 benches ran on the circuits and decks of this version (commit 3f11b52 and the div4 deck of commit 3d5ed3b), the cp bench on commit cbab14a, and the bias, refrx, pfd, cmldrv and div58 benches on commit ef86a08, whose blocks are unchanged since. The results are listed in the following table.

| crossing | corner | result |
|---|---|---|
| slow and cold | ss, 0 °C, 1.14 V and 2.375 V | every row met; the cp bench found no operating point until its dn sweeps ran down from vdda - 0.5 V (pump_charge_skew -6.30 ps, pump_match 0.45%) |
| fast and hot at low supply | ff, 105 °C, 1.14 V and 2.375 V | every row met; vco_supply_pushing -20.2 MHz/V, -128.25 MHz/V before the tap mirror was widened |
| ss with res and cap bcs | ss, 105 °C, res and cap bcs, hbt wcs | every row met |
| ff with res and cap wcs | ff, 0 °C, res and cap wcs, hbt bcs | every row met |

The cases that a bench once missed at a crossing are rows of signoff/hoarlo.toml: vco_supply_pushing_hot_low and div4_toggle_hot_low at the fast corner moved to 105 °C and low supply, and pump_charge_skew_slow_cold and pump_match_slow_cold at the slow corner moved to 0 °C. The pushing came from the tap mirror's output device at the edge of saturation (note Oscillator supply pushing at the fast, hot, low-supply crossing), and the div4 bench held its division to a top band that it chose by vdda alone (note div4 bench top band at the crossings), so it now needs exact division to 7.0 GHz at every corner.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. The limits are in signoff/hoarlo.limits.toml, a locked copy that is never edited.

Other tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog 13 for the logic and the real-number model, yosys with its built-in read_slang for the logic's synthesis, and Python 3 with NumPy, SciPy, pytest and matplotlib (installed from requirements.txt by the make targets; matplotlib only draws the phase-noise plot). .ci/run installs make and pip from Debian where they are missing, fails at once if ngspice, Icarus, yosys, signoff or the kit is absent, and prints its wall and CPU time. The clean-clone run of commit 48c7276 took 41.4 minutes of wall time and 233.5 CPU minutes on 8 cores (2026-12-23) and ended SIGNOFF OPEN with 32 of 36 rows passed, the four failing ones listed as open items; the loop bench took 35.1, 41.6 and 37.9 CPU minutes at typical, slow and fast and the model bench 9.1, 9.8 and 10.6. The earlier runs of the same loop took 183 to 226 CPU minutes, so the CPU time is not held under about 200 minutes (open item signoff_cpu_time).

The simulator settings that every figure depends on are listed in the following table.

| setting | where | reason |
|---|---|---|
| set num_threads=1 | every deck | one core a run, so that CI's runs share the machine evenly |
| trap integration, at least 50 steps a cycle (200 for duty) | vco, duty, cp, spur and loop runs | the oscillator's frequency error of trap at 50 steps a cycle is about 0.1%, and gear moved the lowest band edge by -0.53% |
| trap integration with reltol=1e-4 and chgtol=1e-15 | div4 and bias benches | with the default tolerances one Newton iterate drove the PSP model to NaN, which ngspice never leaves, and the run stopped with "timestep too small": in the div4 bench the bias output device xbias.xmo_div2 shortly after an input crossing, in the bias bench the core mirror device of a starting copy in 3 of 30 mismatch samples (notes Solver setting of the transient benches and Bias bench stops in mismatch samples); no circuit or stimulus was changed, and the bias bench takes about 1.5 times gear's CPU time with it |
| gear integration | refrx, div58 and power benches | with the div4 bench's tolerances the power bench took 16.8 CPU minutes at typical against 8.1 with gear, and div58 7.4 against 1.9 |
| the sparse solver (ngspice's default) | every deck | KLU breaks .noise and did not cure the div4 bench |
| rshunt=1e12, and 1e9 in the loop decks without bench aids | spur, model, power, duty and loop decks | the whole chip's operating point with vctrl held is poorly conditioned; it failed at fast without a shunt and at typical in the whole transistor loop with 1 Tohm, and in the power deck it converged or failed with small changes of unrelated devices (note Power bench operating point with the present level shifter); 1 Gohm leaks 1.3 nA from vctrl, about 0.2 ps of static phase, and is kept out of decks with bench aids, whose phase and state nodes it drains |
| .nodeset start values on the bias block | vco, duty, push and power decks and the loop decks with bench aids, and on the oscillator's tap chain in the duty deck | the operating point of the delta-Vbe core failed from the solver's zero start in some decks (duty seed 11 at slow, the loop's settling probe at typical); a start value fixes no voltage |
| .nodeset start values on every node, from one operating point of the whole loop | whole-loop decks of the loop bench | from the bias block's start values alone the whole loop's operating point failed at 1 of 8 vctrl presets at typical and needed gmin stepping at the other 7; from a converged operating point at a nearby vctrl it converges in its first Newton try |
| .ic on every node at the last point of a 60 ns lead-in, .nodeset on the filter's and pump's nodes | lock probe and short run of the loop bench | the ring's tail bias settles only once the ring runs, so a run from a DC operating point drifts by several MHz over its first 50 ns; the filter's and pump's nodes take start values only, so that the operating point can move them to the probe's vctrl (note Saved start state of the loop decks) |
| dn sweeps from vdda - 0.5 V down to 0.5 V | cp bench | from the solver's zero start every first point goes through gmin stepping, which drops start values, and at ss, 0 °C and 2.375 V the bias core had to start there with dn on at 0.5 V, which no stepping method reached; from the top both sweeps converge (note Operating point of the cp bench at the slow and cold crossing) |
| gmin=1e-11 on a second try | spur bench's lock deck where its operating point lost vctrl | at slow the lock deck failed every stepping method with vctrl held 3 µV away from a value that converged, and converged with gmin at 1e-11 S (note Spur lock deck losing vctrl at slow) |
| .nodeset on the slave outputs | div_noise deck, also run by the model bench | the hold point sat on the latch's balanced point at typical with every nudge (note Hold point of the divider noise bench with the level shifter as load) |
| selft=0 on every npn13G2 | every cell and bench | the kit HBT's self-heating node went to NaN in the first Newton iterations of the divider and duty benches; the hottest device dissipates about 3 mW, and the thermal node showed 1.8 K at typical in the divider before the change |

One solver setting for every transient bench is not chosen yet, and stands in the open items (solver_setting).

## 4 Use

Two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the loop bench at the typical corner (CORNER=slow or fast for the others) |
| `make test` | installs the Python packages, synthesises the logic, runs the Python tests, prints the open items and runs `signoff run signoff/hoarlo.toml` whole |

`make sim BENCH=vco CORNER=slow` runs any one bench at one corner. `make synth` synthesises hoarlo_ctrl with yosys into build/synth/ and fails on any latch or any flop without a reset, and `make logic-check` runs the logic bench alone and fails on any failed case or unknown output (the logic fault of the sign-off run uses it). CI (.ci/run) calls `make test`.

## 5 Layout of the project

| folder | content |
|---|---|
| spice/ | one subcircuit a file |
| rtl/ | the logic, hoarlo_ctrl, one module a file |
| model/ | the real-number model and its run testbench |
| benches/ | ngspice decks of the benches, and the logic bench and reset test in benches/logic/; benches/aids/ holds behavioural bench aids, never part of the IP |
| hoarlo/ | Python measurements, command benches (hoarlo/bench/), the model fit, the loop-noise transfers and the divider-jitter budget |
| tests/ | pytest tests; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, locked limits and the open items |
| runs/ | recorded results of runs too long for CI (make loop-whole) |
| doc/ | design notes, the review table (doc/design_review.rst) and one note for each design failure (doc/notes/) |
