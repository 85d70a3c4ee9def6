# Hoarlo

Hoarlo is an integer-N charge-pump PLL in IHP SG13G2 that clocks the PHY of a stacked-memory interface. It multiplies a 100 MHz reference, received through 50 ohm, to a differential CML clock of 2.0, 2.4, 2.8 or 3.2 GHz (N = 20, 24, 28 or 32) into 40 fF a side. The analog blocks run from 2.5 V and the CMOS blocks from 1.2 V, both 5% either way, over 0 to 105 °C. Every block is a hand-written SPICE subcircuit on the kit's devices. The logic (SystemVerilog), the real-number model and the drawn divider are not built yet.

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
| hoarlo_bias | spice/hoarlo_bias.spice | delta-Vbe core with start-up, vbg, seven 50 µA outputs, ready |
| hoarlo_refrx | spice/hoarlo_refrx.spice | 50 ohm termination, AC coupling, self-biased receiver with hysteresis |
| hoarlo_pfd | spice/hoarlo_pfd.spice | tristate PFD of kit flip-flops, lock-window flag, missing-reference guard |
| hoarlo_cp | spice/hoarlo_cp.spice | current-steering pump, two matched CMOS switch drives, 6-bit DAC, preset ladder, level shifters |
| hoarlo_lpf | spice/hoarlo_lpf.spice | R = 12.1 kohm, C1 = 30.7 pF, C2 = 2.36 pF |
| hoarlo_ring_stage | spice/hoarlo_ring_stage.spice | npn13G2 ring stage with varactors and 5-bit band bank |
| hoarlo_vco | spice/hoarlo_vco.spice | three ring stages and the tail mirror |
| hoarlo_vcobuf | spice/hoarlo_vcobuf.spice | CML buffers to the divider and to the driver |
| hoarlo_cmldiv2 | spice/hoarlo_cmldiv2.spice | HBT CML master-slave divide-by-2, used twice |
| hoarlo_lvlshift | spice/hoarlo_lvlshift.spice | CML divide-by-4 output to 1.2 V CMOS |
| hoarlo_div58 | spice/hoarlo_div58.spice | divide-by-5 to 8 of kit cells, retimed, gated prescaler |
| hoarlo_cmldrv | spice/hoarlo_cmldrv.spice | CML output driver into 40 fF a side |
| hoarlo_pll | spice/hoarlo_pll.spice | top level |

## 2 Results

The figures below come from schematic simulations (no layout is drawn yet) at the kit's typical, slow and fast corners (slow: ss, 2.375 V and 1.14 V, 105 °C; fast: ff, 2.625 V and 1.26 V, 0 °C). Each names the bench that made it, run by `signoff sim signoff/hoarlo.toml BENCH --corner CORNER` on 2026-12-20 and 2026-12-21 on the circuits of this version. The sign-off run that CI makes (`signoff run signoff/hoarlo.toml`, report in build/signoff/hoarlo/report.json) repeats every bench that a row names. Rows that are not met, or that wait for the real-number model or the logic, are listed with their reasons in signoff/pending. The rows of the specification are listed in the following table.

| row | limit | typical | slow | fast | source (bench) |
|---|---|---|---|---|---|
| vco_low_edge (GHz) | at most 1.9 | 1.505 | 1.235 | 1.836 | vco |
| vco_high_edge (GHz) | at least 3.4 | 4.514 | 3.629 | 5.592 | vco |
| vco_band_overlap, least of 31 pairs (%) | at least 3 | 4.98 | 4.32 | 5.87 | vco |
| reference_spur (dBc) | at most -35 | -76.9 | -76.8 | -72.2 | spur |
| output_duty, 10 mismatch samples (%) | 45 to 55 | 48.5 to 51.8 | 48.3 to 52.3 | 48.6 to 51.6 | duty |
| power_3g2 (mW) | at most 60 | 37.6 | | | power |
| lock_typical, lock_every_corner | locked | locked: settling run at -3.1 ps static phase, spread 4.7 ps; short run started 0.39 ps off lock, 32 cycles, step corrected from -507 to -134 ps | no value: the settling probe's operating point did not hold vctrl | locked: settling run at -12.1 ps, spread 3.6 ps; short run started 0.10 ps off lock, 32 cycles, step corrected from -511 to -140 ps | loop |
| divider added jitter, estimate (fs rms) | at most 200 at slow | 31 | 49 (56 kick-scaled) | 23 | div_noise and budget, not the row's model |
| loop_bandwidth, phase_margin, jitter_3g2, cold_start, relock, model_agreement | | open | open | open | model, not built |
| logic rows | | open | open | open | logic, not built |

The spur and power figures come from benches spur and power run on 2026-12-21 on the pump of this version. The loop figures at every corner come from the clean-clone sign-off run of 2026-12-21 (.ci/run on commit e2f1eb3, schematic), whose typical figures repeat those of the bench run alone given next. At fast the loop bench printed locked = 1: the settling run locked with static phase -12.1 ps, spread 3.6 ps and drift -2.37 ps, and the short run started 0.10 ps off lock, counted 32 ring cycles in every reference period and corrected the step from -511 ps to -140 ps, with C1 moving by -6.3 mV. At slow the operating point of the settling probe failed every stepping method, ngspice's transient fallback left vctrl at 0.542 V against its preset of 1.1555 V, and the probes found no lock point; the bench now stops on such a deck (the note on the operating point of the loop decks, section 9), and lock_every_corner stays on the open list. An earlier run at slow, before the bias block's start values, was still drifting at 1.2 µs (-5.8 ps between the means of its last two 16-cycle halves, against 5 ps). At typical the loop bench on a clean clone (signoff sim, typical, 2026-12-21, schematic) printed locked = 1: the settling run locked with static phase -3.06 ps, spread 4.7 ps and drift -3.67 ps over its last 32 cycles, 32 oscillator cycles in each, settled 582 ns after the step; the short run on transistors started 0.39 ps off lock, counted 32 ring cycles in every reference period, and corrected the 0.5 ns step from -507 ps to -134 ps in ten cycles with C1 moving by -3.8 mV, the right sign. The bench took 40.9 CPU minutes on a lightly loaded machine (fit 1.7, settling 12.9, short run 26.3) and 50.8 in the sign-off run with every core busy. That sign-off run took 240.5 CPU minutes and 61.3 minutes of wall time on 8 cores in all, over the 200 CPU minutes aimed at (open item signoff_cpu_time). The whole-loop decks start from one operating point of the whole loop solved at the lock point, because from the bias block's start values alone the operating point failed at some vctrl presets (the note on the operating point of the loop decks, section 8). The runs of the loop bench on the two earlier pumps are given in the note Run time of the loop bench: on the pump with current-mode drives, typical and fast locked with the short run starting within 0.4 ps of lock.

The whole transistor loop at typical (bench loop_whole, `make loop-whole`) took 83.5 CPU minutes, 24.7 ms a time step over 193,457 steps, on an earlier pump. That is over 30 minutes a corner, so CI judges lock on the two runs that the specification allows in its place (bench loop). The settling run keeps the bias, receiver, detector, pump and filter on transistors, and its oscillator and CML dividers are one phase-domain bench aid, fitted to the transistor oscillator at that corner by open-loop probes. The short run is ten reference cycles on transistors alone, started in lock: probe and run drive the host clock from time zero with the same edge history, so the aligned ref_clk edge has exactly the delay that the probe measured, and a start error over 25 ps fails the bench. loop.locked is the conjunction of settling_locked, settling_count_ok, short_count_ok and short_correction_ok. A verdict is refused on a run that is still drifting (more than 5 ps between the means of its last two 16-cycle halves) or that holds fewer than 32 cycles after it settled. The first whole run, on the pump before its level shifters were replaced, is recorded in runs/loop_whole_typical_first.txt (locked 0). No whole run has been made on the present pump.

The divider's added jitter is an estimate from simulated device noise and sensitivities (bench div_noise and the budget `python3 -m hoarlo.divjitter`, doc/divider_jitter.md), because ngspice has no periodic noise analysis. Those runs fed the divider's bias from a resistor rather than from hoarlo_bias. The figure is not yet the row's, which comes from the model bench on the extracted divider.

The rows of the project's own are run by CI at every corner and are listed in the following table.

| row | limit | typical | slow | fast | source (bench) |
|---|---|---|---|---|---|
| pump_charge_skew (ps) | -20 to 20 | 1.2 | 6.1 | -2.9 | cp |
| pump_pulse_margin, reset width less shortest passed pulse (ps) | at least 100 | 276 | 373 | 147 | cp |
| pump_vdda_current (µA) | at most 600 | 495 | 418 | 579 | cp |
| refrx_quiet, ref_clk edges with the reference stopped | 0 | 0 | 0 | 0 | refrx |
| div4_toggle, exact division from 1.0 GHz to 1.25 times the top band, at least 5.1 GHz | 1 | 1 | 1 | 1 | div4 |
| div4_top, highest input of an unbroken sweep (GHz) | at least 7.0 | 7.5 (end of sweep) | 5.80 | 8.93 (end of sweep) | div4 |
| div58_runt, no fb_clk pulse shorter than a div4_clk period | 1 | 1 | 1 | 1 | div58 |
| div58_prescaler, gated prescaler count | 1 | 1 | 1 | 1 | div58 |

div4_top misses at slow: at 7.0 GHz the chain gives the right count of output edges, but its output period is 3.957 input periods against 4 within 0.2%, so the unbroken sweep ends at 5.80 GHz. The slow corner's own need, 1.25 times its 3.63 GHz top band, is 4.53 GHz, which div4_toggle holds. The row stays on the open list. The other block benches (bias, pfd, guard, cmldrv) print their figures when run alone (`make sim BENCH=guard CORNER=slow`), and the design notes in doc/notes/ give theirs with the runs that made them.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. The limits are in signoff/hoarlo.limits.toml, a locked copy that is never edited.

Other tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with NumPy, SciPy and pytest (installed from requirements.txt by the make targets). .ci/run installs make and pip from Debian where they are missing, fails at once if ngspice, signoff or the kit is absent, and prints its wall and CPU time.

The simulator settings that every figure depends on are listed in the following table.

| setting | where | reason |
|---|---|---|
| set num_threads=1 | every deck | one core a run, so that CI's runs share the machine evenly |
| trap integration, at least 50 steps a cycle (200 for duty) | vco, duty, cp, spur and loop runs | the oscillator's frequency error of trap at 50 steps a cycle is about 0.1%, and gear moved the lowest band edge by -0.53% |
| gear integration | bias, refrx, div4, div58 and power benches | trap stopped the div4 bench with "timestep too small" at HBTs of the bias core and the buffer, with the sparse solver and with KLU; no circuit was changed for it |
| the sparse solver (ngspice's default) | every deck | KLU breaks .noise and did not cure the div4 bench |
| rshunt=1e12, and 1e9 in the loop decks without bench aids | spur and loop decks | with vctrl held at its preset the operating point failed in the bias core, at fast without a shunt and at typical in the whole transistor loop with 1 Tohm; 1 Gohm leaks 1.3 nA from vctrl, about 0.2 ps of static phase, and is kept out of decks with bench aids, whose phase and state nodes it drains |
| .nodeset start values on the bias block | vco, duty and loop decks with bench aids | the operating point of the delta-Vbe core failed from the solver's zero start in some decks (duty seed 11 at slow, the loop's settling probe at typical); a start value fixes no voltage |
| .nodeset start values on every node, from one operating point of the whole loop | whole-loop decks of the loop bench | from the bias block's start values alone the whole loop's operating point failed at 1 of 8 vctrl presets at typical and needed gmin stepping at the other 7; from a converged operating point at a nearby vctrl it converges in its first Newton try |
| selft=0 on every npn13G2 | every cell and bench | the kit HBT's self-heating node went to NaN in the first Newton iterations of the divider and duty benches; the hottest device dissipates about 3 mW, and the thermal node showed 1.8 K at typical in the divider before the change |

One solver setting for every transient bench is not chosen yet, and stands in the open items (solver_setting).

## 4 Use

Two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the loop bench at the typical corner (CORNER=slow or fast for the others) |
| `make test` | installs the Python packages, runs the Python tests, prints the open items and runs `signoff run signoff/hoarlo.toml` whole |

`make sim BENCH=vco CORNER=slow` runs any one bench at one corner. CI (.ci/run) calls `make test`.

## 5 Layout of the project

| folder | content |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice decks of the benches; benches/aids/ holds behavioural bench aids, never part of the IP |
| hoarlo/ | Python measurements, command benches (hoarlo/bench/) and the divider-jitter budget |
| tests/ | pytest tests; tests/cases/ holds inputs written for them |
| signoff/ | sign-off configuration, locked limits and the open items |
| runs/ | recorded results of runs too long for CI (make loop-whole) |
| doc/ | design notes, the review table (doc/design_review.rst) and one note for each design failure (doc/notes/) |
