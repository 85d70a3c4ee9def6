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

The figures below come from schematic simulations (no layout is drawn yet) with the kit's typical, slow and fast corners (slow: ss, 2.375 V and 1.14 V, 105 °C; fast: ff, 2.625 V and 1.26 V, 0 °C). Each names the bench that made it. They come from `signoff sim signoff/hoarlo.toml BENCH` runs of 2026-12-20 on the circuits of this version, and the sign-off run that CI makes (`signoff run signoff/hoarlo.toml`, report in build/signoff/hoarlo/report.json) repeats every bench that a row names. The power figure is that of the CI run on a clean clone (an earlier run on the first pump gave 37.2 mW), and that run's oscillator figures agree with the table within 0.2%. Rows that are not met, or that wait for the real-number model or the logic, are listed with their reasons in signoff/pending.

| row | limit | typical | slow | fast | source (bench) |
|---|---|---|---|---|---|
| vco_low_edge (GHz) | at most 1.9 | 1.504 | 1.234 | 1.835 | vco |
| vco_high_edge (GHz) | at least 3.4 | 4.509 | 3.627 | 5.584 | vco |
| vco_band_overlap, least of 31 pairs (%) | at least 3 | 4.99 | 4.32 | 5.87 | vco |
| reference_spur (dBc) | at most -35 | -83.9 | not measured | not measured | spur |
| output_duty, 10 mismatch samples (%) | 45 to 55 | 48.5 to 51.8 | 48.3 to 52.3 | 48.6 to 51.6 | duty |
| power_3g2 (mW) | at most 60 | 39.6 | | | power |
| lock_typical, lock_every_corner | locked | not shown | not locked | locked | loop |
| settling run: static phase (ps), spread (ps) | mean within 100, spread within 25 | -81.6, 4.4 | -158.1, 4.1 | -46.7, 11.7 | loop (settling_) |
| ten transistor cycles: count, correction | 32, right sign | 32, not started in lock | 32, right sign | 32, right sign | loop (short_) |
| divider added jitter, estimate (fs rms) | at most 200 at slow | 31 | 49 (56 kick-scaled) | 23 | div_noise and budget, not the row's model |
| loop_bandwidth, phase_margin, jitter_3g2, cold_start, relock, model_agreement | | open | open | open | model, not built |
| logic rows | | open | open | open | logic, not built |

The whole transistor loop at typical (bench loop_whole, `make loop-whole`) took 83.5 CPU minutes, 24.7 ms a time step over 193,457 steps, on a machine shared with seven other runs. That is over 30 minutes a corner, so CI judges lock on the two runs that the specification allows in its place (bench loop): a settling run in which the oscillator and the CML dividers are one phase-domain bench aid, fitted to the transistor oscillator at that corner by open-loop probes, and ten reference cycles on transistors alone, started in lock, which must show 32 oscillator cycles in every reference cycle and a correction of the right sign. Each figure of the loop bench names its run (settling_, short_). The first whole run, on the pump as it stood before its level shifters were replaced, is recorded in runs/loop_whole_typical_first.txt: it started 2.5 ns off lock, slipped one cycle and was still settling at 1.2 µs (locked 0, -314 ps in its last cycle).

The divider's added jitter is an estimate from simulated device noise and sensitivities (bench div_noise and the budget `python3 -m hoarlo.divjitter`, doc/divider_jitter.md), because ngspice has no periodic noise analysis. Those runs fed the divider's bias from a resistor rather than from hoarlo_bias. The figure is not yet the row's, which comes from the model bench on the extracted divider.

The block benches (bias, refrx, pfd, guard, cp, div4, div58, cmldrv) print their figures when run alone (`make sim BENCH=cp CORNER=slow`), and the design notes of the oscillator, the divider and the PFD in doc/notes/ give theirs. Five of their figures are rows of the project's own, run by CI at every corner: refrx_quiet, div4_toggle, div4_top, div58_runt and div58_prescaler. In the whole sign-off run of 2026-12-20 on a clean clone, refrx_quiet and both div58 rows were met at every corner, while the div4 bench stopped at typical and fast in the transient of the bias core, so its two rows are open.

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
| rshunt=1e12 | spur and loop decks | at fast, the operating point with vctrl held at its preset fails in the bias core without it; 1 Tohm to ground is of the size of gmin |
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
