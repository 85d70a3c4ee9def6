# Hoarlo real-number model

## 1 Design

The model (model/) is SystemVerilog that runs in Icarus with the real hoarlo_ctrl inside it. Each analog block is a module of its own that follows the equations below, with the parameters read from one file per corner. Time is in seconds with femtosecond resolution. The ring is an integrated phase, and the model schedules one event for every fourth ring cycle (one div4_clk period), never one for every ring edge. The filter is solved in closed form between changes of the pump drive, so the model takes no time step of its own.

The modules are listed in the following table.

| module | block |
|---|---|
| hoarlo_model | top level: hoarlo_ctrl, the blocks below and the lock assertion |
| hoarlo_params | parameter file reader and ring table |
| hoarlo_refrx | reference receiver |
| hoarlo_bias | bias ready |
| hoarlo_pfd | phase detector, lock window and missing-reference guard |
| hoarlo_cp | pump current per code and preset drive |
| hoarlo_lpf | filter R, C1 and C2 |
| hoarlo_ring | ring oscillator |
| hoarlo_div4 | CML divide-by-4 and level shifter |
| hoarlo_div58 | divide-by-5 to 8 and gated prescaler |

## 2 Equations

**Receiver and bias.** ref_clk rises refrx_delay_s after ref_in falls, because the receiver inverts. ready rises ready_delay_s after pll_en, and falls at once with pll_en.

**Ring.** Each band b has a table of frequency against vctrl, linear between its rows and continued beyond the end rows along the end segments. With the hooks s_f (freq_scale), s_g (gain_scale) and x (drift_share),

    f(t) = s_f · ( F_b(1.25 V) + s_g · ( F_b(vctrl(t)) - F_b(1.25 V) ) ),   F_b = (1 - x) · f_b + x · f'_b

where f'_b is the band's table at the other end of the temperature range (the drift table). Both tables hold rows at the same vctrl, so F_b is linear between the same rows.

After a band change, the frequency moves linearly from the old band's to the new band's over ring_settle_s. The phase in cycles is the integral of f. Inside one table segment f is linear in vctrl, and the integral follows exactly from the filter's closed form. Across a row of the table, while a band settles, or where f would reach zero, it is integrated by Simpson's rule on steps of at most 1 ns.

**Divide-by-4.** div4_clk rises div_delay_s after every fourth ring cycle and falls two ring cycles later. div_delay_s is the whole delay from the ring edge to fb_clk, so the divide-by-5 to 8 adds none of its own.

**Divide-by-5 to 8.** A 3-bit counter on div4_clk loads 3 - mod after state 7, so it divides by M = 5 + mod, and mod is read only at the load. fb_clk is the retimed decode of states 5 to 7. The prescaler gate is a latch that is open while div4_clk is low. cnt_en reaches it after gate_open_delay_s on its rising edge and gate_close_delay_s on its falling edge (both 0 by default), and the gated clock drives a 4-bit ripple counter that cnt_clr clears.

**Phase detector.** up is set by ref_clk and dn by fb_clk, and both are cleared pfd_reset_s after the later edge. pfd_wide takes the value |t_up - t_dn| > pfd_window_s 0.1 ns after the later edge. With guard_en set, an fb_clk edge that finds dn still set clears both at once and the next ref_clk edge is ignored. The phase error t_ref - t_fb pairs each edge with the nearest edge of the other clock within half a reference period, whether or not the detector is enabled.

**Pump and preset.** With ready and cp_en set, the pump current is

    I = up · I_up(icp) - dn · I_dn(icp)

where I_up and I_dn are the listed codes, linear between them, and 0 at code 0. A net pulse shorter than the dead zone deadzone_s delivers no charge (0 by default). With preset_en set, vctrl and the top plate of C1 both settle exponentially to the tap (1.25 V, or 1.25 V ∓ 0.35 V for psel 01 and 10) with the time constant preset_tau_s.

**Filter.** R in series with C1 from vctrl to ground, and C2 from vctrl to ground. With d = vctrl - c1top, Ct = C1 + C2 and τ = R · C1 · C2 / Ct, a constant current I from the start of a segment (v0, u0) gives, s seconds later,

    d(s)     = d∞ + (d0 - d∞) · exp(-s / τ),   d∞ = I · R · C1 / Ct
    vctrl(s) = ( C2 · v0 + C1 · u0 + I · s + C1 · d(s) ) / Ct
    c1top(s) = ( C2 · v0 + C1 · u0 + I · s - C2 · d(s) ) / Ct

A new segment starts at every change of the pump current or the preset.

## 3 Assertions

The model counts the failures below in dut.assert_failures, and each one prints an error.

| block | failure |
|---|---|
| ring | band code unknown while the ring is enabled, or drift_share outside 0 to 1 or without a drift table |
| pump | icp code unknown, or code 0 (outside the trim range 1 to 63), while the pump is enabled |
| divide-by-5 to 8 | modulus unknown at the load |
| top level | lock high more than 3 reference cycles after the phase error has left pfd_window_s 4 times in 8 |

A calibration that needs a pump code outside 1 to 63 is the logic's to catch. It sets cal_fail, and the model run then finds no lock and stops with an error.

## 4 Parameters

The parameter file holds one `key value` line for each scalar and '#' comments. The scalars are listed in the following table, with the values of benches/logic/typical.params, which are computed from closed forms, the block notes and the block benches' figures and are not measured. The model bench writes a measured file at each corner.

| key | unit | meaning | typical estimate |
|---|---|---|---|
| corner | | corner name | typical |
| vdda | V | analog supply | 2.5 |
| pfd_reset_s | s | detector reset pulse | 496 ps |
| pfd_window_s | s | lock window of pfd_wide | 470 ps |
| refrx_delay_s | s | receiver delay | 260 ps |
| div_delay_s | s | ring edge to fb_clk | 500 ps |
| lpf_r | Ω | filter R | 12.1 kΩ |
| lpf_c1 | F | filter C1 | 30.7 pF |
| lpf_c2 | F | filter C2 | 2.36 pF |
| preset_tau_s | s | preset time constant | 51 ns |
| ready_delay_s | s | bias ready after pll_en | 1.0 µs |
| ring_settle_s | s | band change settling | 20 ns |

Two kinds of table rows complete the file. `ring BAND VCTRL FREQ_HZ` gives a point of a band's tuning curve, at least two for each of the 32 bands. `icp CODE UP_A DN_A` gives the up and dn currents of a code, and codes 1, 8, 16, 32 and 63 must be listed. An unknown key, a repeated key or row, a missing key, a value that does not parse and a non-positive filter value or negative delay stop the run with a message naming the line.

A second file, given by `+drift_params=FILE`, holds the ring table at the other end of the temperature range. It is read and checked like the main file, and only its ring rows are used. It must name the same corner and vdda and hold rows at the same vctrl in every band, or the run stops.

The hooks in the following table let a testbench move a block away from its parameters.

| hook | default | effect |
|---|---|---|
| dut.ring.freq_scale | 1.0 | scales every ring frequency (temperature drift) |
| dut.ring.gain_scale | 1.0 | scales the tuning about 1.25 V |
| dut.ring.drift_share | 0.0 | share of the drift table in the ring table, 0 to 1 (die temperature) |
| dut.div58.gate_open_delay_s, gate_close_delay_s | 0 | delays of cnt_en's edges into the prescaler gate |
| dut.cp.deadzone_s | 0 | dead zone of the pump |
| dut.bias.supply_low | 0 | holds ready low, as a low vdda does |
| dut.lpf.preload(V) | | sets both filter plates to V |
| dut.pfd.phase_error_s | | last phase error (read only) |

## 5 Runs

model/tb_model_run.sv makes the runs that the model bench reads. It is compiled and run as follows.

    iverilog -g2012 -o model.vvp rtl/*.sv model/hoarlo_*.sv model/tb_model_run.sv
    vvp -n model.vvp +params=FILE +run=cold|relock|step

The runs are listed in the following table, with their CPU time on the typical estimate (Icarus 13.0).

| run | content | prints | CPU time |
|---|---|---|---|
| cold | reset and a cold start into each mode | cold_start_us, icp_code, band_code, dcount and lock_vctrl for each mode | 1.7 s |
| relock | a cold start, one calibrating pass through the modes, then 12 timed mode changes | relock_us FROM TO | 2.2 s |
| step | lock in mode 3 for 400 cycles, then a 0.5 ns step of the reference (+band= and +icp= set overrides) | phase CYCLE SECONDS for 10 cycles before and 120 after | 0.6 s |

Every run ends with `assert_failures N`. A run that finds no lock within 6000 reference cycles stops with $fatal.

model/tb_model_temp.sv makes the temperature sweeps of section 7. It is compiled with `-s tb_model_temp` in place of tb_model_run.sv and run as follows, with x = 0 to calibrate at the main file's temperature and 1 at the drift file's.

    vvp -n temp.vvp +params=FILE +drift_params=FILE +from=0|1

## 6 Known-answer checks

model/tb_model_check.sv drives each block on its own and compares it with an answer worked out from the parameter file, printing `check NAME: pass` or `FAIL` and `model_check.failures = N`. The checks are listed in the following table. tests/test_bench_logic.py runs them on the typical estimate with a drift table of 0.95 times its ring rows, and also feeds the reader five faulty parameter files and a drift table that lacks a row, each of which must stop the run.

| check | known answer |
|---|---|
| receiver_delay | ref_clk rises refrx_delay_s after ref_in falls |
| pump_current | code 10 gives +40 µA on up and -40 µA on dn, 0 with both or with the pump off |
| filter_charge | 100 µA for 200 ns from 1.0 V raises the level by I·t/Ct, and vctrl - c1top reaches I·R·C1/Ct, then decays to 0 |
| preset_taps | both plates reach 0.90, 1.60 and 1.25 V |
| ring_band6_vmid, ring_band6_high_tap, ring_band9_low_tap | 4 over the div4_clk period equals the table row |
| ring_freq_scale, ring_gain_scale | the row frequencies scaled by 0.9, and the tuning about 1.25 V by 0.5 |
| ring_drift_share | at drift_share 0.3, 0.7 times the main row plus 0.3 times the drift row; fails when no drift table is given |
| div4_duty | div4_clk high for half its period |
| divide_5_to_8 | fb_clk period of 5 to 8 div4_clk periods, high for 3 |
| prescaler_count | 21 gated edges leave 5 in the 4-bit count, and cnt_clr clears it |
| pfd_reference_ahead, pfd_feedback_ahead | pulse widths of the lead plus pfd_reset_s, phase error of -1 and +0.2 ns, pfd_wide set only for the 1 ns error |
| pfd_guard | a second fb_clk edge with dn set clears dn after one fb_clk period, and the next reference edge sets no up |

## 7 Temperature hold

The ring slows as the die warms, so a loop calibrated at one end of 0 to 105 °C must follow the drift with vctrl alone until it is calibrated again. The slow and fast corners lie at the ends of the range (105 °C and 0 °C), and at those two corners the model bench fits the ring a second time at the other end. The ring decks are the same, with the corner's header, supplies and models and a `.temp` line after the header, for every band at vmid and for the corner's whole bands at every point. A whole band is the band nearest a mode's frequency at vmid at the corner's own temperature, measured at eight points from 0.5 V to vdda - 0.5 V. The bench stops unless ngspice ran each analysis of those decks at the override. The pump, filter and delays keep their fit at the corner's own temperature, so the two parameter files differ only in their ring tables. As in the fit at the corner's own temperature, a band that is not whole takes the vctrl term of its period from the nearest whole bands, at both ends. The bands calibrated at the other end are of that kind, so their sweeps rest on that interpolation.

model/tb_model_temp.sv then starts each mode from reset with drift_share at 0 or 1, which calibrates the loop at that end. It waits 200 reference cycles in lock, moves drift_share to the other end in 10000 equal steps, one each reference cycle, and holds 500 more cycles. A sweep holds when lock is high at every reference edge, the sticky lol bit stays clear and vctrl stays inside 0.5 V to vdda - 0.5 V. A sweep ends at the first reference edge that finds lock low, because the filter then runs to a rail.

The sweep crosses 105 K in 100 µs, about 1 K/µs. A die warms far more slowly. Silicon under a heat flux of 100 W/cm² warms by about 0.7 K in 100 µs (diffusivity 0.88 cm²/s, heat capacity 1.63 J/(cm³·K)), and a packaged die follows its ambient over seconds. In a type-2 loop a steady frequency ramp leaves a phase error that grows with the ramp rate, while vctrl follows the static tuning curve at any rate the loop tracks, so the fast sweep is the harder case and gives the same vctrl range.

The bench prints the figures in the following table, and a comment line for each sweep.

| figure | meaning |
|---|---|
| temp_hold_ok | 1 when all eight sweeps (four modes, calibrated at either end) held |
| temp_hold_margin_mv | least distance of vctrl from the window's edges over the sweeps, up to the loss of lock where lock fell |
| temp_hold_phase_ps | largest phase error over the sweeps |
| ring_temp_drift_pct | change from 0 to 105 °C of each mode's band at vmid, modes 0 to 3 |

The results of `signoff sim signoff/hoarlo.toml model --corner CORNER` (2026-12-21, model fitted to the schematic) are listed in the following table. The hold is not met. The sweeps that lost lock asked their band for a frequency beyond the end of its tuning at the far temperature (note Lock lost across the temperature range).

| corner | calibrated at | held | least margin | largest phase error while held |
|---|---|---|---|---|
| slow | 105 °C | modes 0 to 3 | 329 mV | 36 ps |
| slow | 0 °C | mode 1 (0, 2 and 3 lost lock at 71, 48 and 54 °C) | 90 mV | 19 ps |
| fast | 0 °C | modes 0 to 3 | 461 mV | 10 ps |
| fast | 105 °C | modes 0, 1 and 3 (2 lost lock at 18 °C) | 170 mV | 38 ps |

The bands of modes 0 to 3 move by -3.94, -4.41, -5.02 and -5.70% from 0 to 105 °C at slow and by -3.47 to -4.43% at fast (ring_temp_drift_pct). The hold adds 7.8 CPU minutes at slow and 13.6 at fast to the bench, whose time-out is now 60 minutes (note Model bench time with the temperature hold).

`python3 -m hoarlo.bench.temphold OWN OTHER --temps T1 T2 --drift D ... --out FOLDER` repeats the sweeps on a bench run's two parameter files, with both ring tables slid along vctrl as if the varactor tap changed by D from 0 to 105 °C and kept its present value at 52.5 °C. The varactors see vctrl less the tap, so the slide is exact for the varactors, while the band's highest frequency stays where it is.

## 8 Comparison with the transistor loop

The loop bench fits the model at its own corner and compares its response to the 0.5 ns reference step with that of the short run, the ten reference cycles on transistors that start in lock. The model runs the step run of section 5 with the short run's band and pump code held (+band and +icp), and nothing is taken from another bench or from an earlier run. The bench measures only what it does not already have, through the model bench's own fit functions, as listed in the following table.

| parameter | source in the loop bench |
|---|---|
| ring table of the short run's band | the two gain probes of the oscillator fit (vctrl 50 mV either side of the guessed lock point) |
| ring table of every other band | scaled from that band by 1 + 0.053 · band, not measured and not used by the run |
| pump current of the short run's code | the model bench's pump deck, at vmid |
| pump currents of codes 1, 8, 16, 32 and 63 | scaled from that code, not measured and not used by the run |
| filter R, C1 and C2 | the model bench's filter deck, at the short run's vctrl |
| pfd_reset_s | the detector deck of the jitter estimate |
| refrx_delay_s | the short run's lock probe |
| div_delay_s | the short run's own waveforms, ring to div4_clk and div4_clk to fb_clk |

Each response is the phase error (fb_clk less ref_clk) of the ten cycles after the step, less that of the last cycle before it. Cycle 1 is the first reference edge that the step has moved, in both runs. loop.step_error_pct is the largest difference between the model's and the short run's responses over the ten cycles, in percent of the step, and the model_agreement limit is 20%. The same figure between the short run and the settling run on the phase-domain aid is printed as short_correction_error_pct. It checks the size of the transistor loop's correction against the aid's prediction, and the loop bench's verdict loop.locked requires it to be at most 20%.

The ring's tail bias settles only after the ring starts, so the short run and its lock probe start from the last point of a 60 ns lead-in with the detector off (note Saved start state of the loop decks). The short run prints the ring's frequency drift (short_ring_drift_mhz), as the frequency over the last 10 ns before the detector's first compared edges less that over the 10 ns before them. The bench fails, with loop.locked 0, when the drift exceeds 0.2 MHz (note Ring drift at the start of the short run).

The ring's drift is read over the two 10 ns windows that end at the detector's first compared edges, one reference period before the step, because the pump pulse of those edges is the loop's own action (note First pump pulse of the short run).

The loop bench gave the responses in the following table (bench loop on commit a063769, typical, slow and fast, 2026-12-22, schematic, model fitted in the same run). The model was fitted at typical with band 5, pump code 15 (62.38 µA up, 62.39 µA dn), R 12.03 kΩ, C1 30.75 pF, C2 2.836 pF, reset 485 ps, receiver 267 ps and divider 608 ps; at slow with band 1, code 15 (54.87 and 54.94 µA), R 13.46 kΩ, C1 33.82 pF, C2 3.045 pF, reset 679 ps, receiver 343 ps and divider 842 ps; and at fast with band 10, code 16 (75.87 and 75.88 µA), R 10.77 kΩ, C1 27.69 pF, C2 2.614 pF, reset 356 ps, receiver 215 ps and divider 466 ps.

| cycle | model, typical | short run, typical | model, slow | short run, slow | model, fast | short run, fast |
|---|---|---|---|---|---|---|
| 1 | -500.0 ps | -511.4 ps | -500.0 ps | -508.7 ps | -500.0 ps | -506.6 ps |
| 2 | -486.8 ps | -505.2 ps | -489.0 ps | -503.8 ps | -483.9 ps | -494.2 ps |
| 3 | -463.0 ps | -486.6 ps | -468.4 ps | -488.4 ps | -455.8 ps | -469.7 ps |
| 4 | -431.7 ps | -459.3 ps | -440.6 ps | -465.9 ps | -419.9 ps | -436.7 ps |
| 5 | -395.6 ps | -426.4 ps | -407.7 ps | -438.1 ps | -379.5 ps | -398.1 ps |
| 6 | -356.5 ps | -389.6 ps | -371.5 ps | -406.0 ps | -336.9 ps | -356.5 ps |
| 7 | -316.2 ps | -350.1 ps | -333.4 ps | -371.2 ps | -293.8 ps | -313.3 ps |
| 8 | -275.9 ps | -309.6 ps | -294.5 ps | -334.8 ps | -251.6 ps | -269.6 ps |
| 9 | -236.5 ps | -269.2 ps | -255.9 ps | -297.6 ps | -211.0 ps | -226.6 ps |
| 10 | -198.6 ps | -229.5 ps | -218.3 ps | -260.5 ps | -172.7 ps | -185.1 ps |

loop.step_error_pct was 6.78% at typical (cycle 7), 8.43% at slow (cycle 10) and 3.92% at fast (cycle 6), and short_correction_error_pct 10.31%, 14.95% and 7.76%. The short run started -0.30, -0.52 and +2.46 ps off lock, its ring drifted -0.152, -0.051 and -0.152 MHz between the two windows, and it counted 32 ring cycles in every period. The transistor loop corrects more slowly than the model at every corner. About 6 to 11 ps of the gap is there from the first cycle after the step, and most of it is the receiver's, which passes the 0.5 ns host step to ref_clk with its delay following the length of the period before, while the model steps its reference by exactly 0.5 ns behind a fixed receiver delay. The cause of the growth after the first cycle was not traced. On the filter with phase-margin headroom (R 12.5 kΩ, C2 1.00 pF) the clean-clone CI run of commit 98903b3 (2026-12-22, schematic) gave a step_error_pct of 7.98%, 9.95% and 4.93% at typical, slow and fast.
## 9 Loop figures

The bench prints bw_mhz and pm_deg for each mode from the loop's equations, not from a model run. The open loop is

    G(s) = Icp · Kvco · Z(s) · exp(-s · τ) / (s · N)

where Z is R in series with C1, in parallel with C2. The terms are taken as listed in the following table.

| term | source |
|---|---|
| Icp | mean of the up and dn currents of the code that the trim chooses with the preset taps measured at the corner |
| Kvco | slope of the fitted tuning curve at the mode's lock point from the cold run |
| R, C1, C2 | the filter deck at 1.25 V, so C2 holds the varactors and the vctrl wire |
| τ | div_delay_s plus the detector-to-pump delay |
| N | 4 · (5 + mode) |

The phase margin is 180° plus the phase of G at the crossover. The delay lowers it by 360 · f · τ degrees at the crossover f and leaves the crossover where it is.

The detector-to-pump delay comes from a deck of its own. hoarlo_pfd drives hoarlo_cp at code 16 with vctrl held at 1.25 V through a current meter, and both clocks pass through a 200 Ω source resistance and two kit inverters. In the first reference cycle ref_clk leads fb_clk by 1.5 ns, and in the second fb_clk leads by 1.5 ns. The delay of each side runs from the clock's mid-supply crossing to the pump current reaching half of the code's current from the pump deck, and the bench prints the mean of the two.

The preset taps come from operating points of hoarlo_cp on hoarlo_lpf with preset_en set and the pump off, at psel 01, 00 and 10. The model presets vctrl to exactly 0.90 and 1.60 V, so its count Δcount is scaled by the fitted curve's rise between the measured taps over its rise between 0.90 and 1.60 V, and the trim law round(Ktrim · M / Δcount) then gives the code of the loop figures. The model's own run keeps the code that it chose at the design taps.

The figures of this section are listed in the following table.

| figure | meaning |
|---|---|
| pump_delay_ps | detector input edge to half of the pump current, mean of up and dn |
| preset_low_v, preset_mid_v, preset_high_v | vctrl at the three preset taps |
| icp_code | code chosen by the model's calibration, one value a mode |
| icp_code_taps | code of the trim law at the measured taps, one value a mode |
| icp_ua | current of icp_code_taps |
| bw_mhz | closed-loop -3 dB bandwidth, one value a mode |
| pm_deg | phase margin with the delay, one value a mode |
