.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

==========================
Hoarlo design review table
==========================

1 Findings on the plan
======================

Before design work, the plan was checked against the requirements by working
concrete cases through it (headroom, range, stability and start-up at the
worst corner, the logic's sequences and the CPU time of the longest run).
Each fault that a case showed, its fix and the test or run that covers it are
listed in the following table. "Not yet covered" names the part that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mode 0 at the slow corner. A 16-cycle band count (1.25%) against a
       3.0% band step lets the search end a step and a count off, so lock
       lands 0.62 to 0.67 V from vmid, outside the trimmed Kvco span, and
       the bandwidth falls to 1.5 to 1.65 MHz.
     - serious
     - 32 reference cycles a search step, then the chosen band and its
       neighbour counted for 64 cycles each, keeping the nearer. Lock stays
       within about 0.27 V of vmid.
     - Model bench (model) at every corner: the lock point of every mode
       after the model's own calibration lies between 1.139 and 1.366 V,
       within 0.12 V of vmid (2026-12-21, model fitted to the schematic).
       The logic bench checks the search and the final compare in its cold
       starts (logic).
   * - R2
     - Preset taps taken as fractions of vdda with a fixed trim constant,
       plus Kvco, pump and count errors, spread loop gain over 0.73 to
       1.34, which is 1.85 to 3.32 MHz of bandwidth.
     - serious
     - Taps from the temperature-flat reference, pump current within 5%
       over vmid +- 0.3 V, Kvco at the lock point within 8% of the secant,
       500-cycle counts. Worst case +-22% against a +-25% window.
     - Pump current against vctrl is printed by the pump bench (cp). Rows
       loop_bandwidth and phase_margin at every corner (bench model, clean-clone
       CI run of commit 98903b3, 2026-12-22, model fitted to the schematic):
       2.31 to 2.68 MHz and at least 63.66 deg after trim, every mode, with
       the trim constant lowered to 700 (note Phase margin after trim at
       the slow corner).
   * - R3
     - Fast corner, vctrl at 2.125 V. An UP switch driven from a 1.2 V high
       leaks, and a tenth of Icp of leakage gives about -34 dBc.
     - serious
     - Level shifters from vddd to vdda for every pump control, matched and
       complementary for up and dn. The PFD reset delay exceeds the
       shortest pulse that the shifters pass at the slow corner.
     - Pump bench (cp): leakage at both window ends, 1 pA at typical.
       Row reference_spur at every corner (bench spur). The shortest
       pulse that the pump passes at slow is 400 ps, so the reset delay
       rule is not yet shown (open item pump_min_pulse).
   * - R4
     - Mode 3 in lock and the reference stops. dn stays set and vctrl
       leaves its window within 35 ns, long before loss of reference is
       flagged, and lock stays high because its clock has stopped.
     - serious
     - While locked, an fb_clk edge that finds dn still set tristates the
       pump and resets the PFD. lor is set after 32 cycles, clears lock
       asynchronously and is a pin.
     - Guard bench (guard): the pump is tristated 11.6 ns after the first
       fb_clk edge without a reference, but vctrl moves 332 mV, not about
       30 mV, because dn stays on for a whole period and its charge lands
       on C2 first (open item guard_excursion). Logic bench (logic), cases
       loss_of_reference and loss_of_reference_count: lor rises 33 fb_clk
       edges (321.6 ns) after the last reference edge and the model's
       filter moves -16.0 mV against a limit of 1.1 Icp Tref / Ctot
       (17.3 mV at code 13).
   * - R5
     - 1.5 us of the whole transistor loop at 3.2 GHz is 240,000 to 960,000
       time steps, 20 to 160 minutes a corner.
     - serious
     - The run is cut to 1.2 us, the cost of a time step is measured and
       recorded, and over 30 minutes a corner the two runs that the
       specification allows stand in.
     - Loop bench (loop): step cost and CPU minutes are printed with its
       figures.
   * - R6
     - The divider-jitter row is stated on an extracted layout, but no
       configuration held a layout.
     - serious
     - The drawn divider gets a configuration of kind analog, and the
       models configuration takes its layout key.
     - Not yet covered. The divider layout and its configuration come with
       the layout work.
   * - R7
     - vdda ramps after vddd and the host. The CML blocks do not toggle,
       every band counts 0, calibration fails and is never retried.
     - moderate
     - The bias block gives ready (core running and vdda above 2.2 V),
       which gates the sequencer. ready falling clears every valid bit.
     - Bias bench (bias): both supply orders and the ready threshold.
       Logic bench (logic), cases late_ready and ready_drop.
   * - R8
     - The 16x example of the divider-jitter document, from its stated
       inputs, gives 4.76 MHz and 17.6 ps against the published 4.7 MHz
       and 20 ps.
     - moderate
     - The test holds the bandwidth within 10%. The jitter case stays in as
       a listed miss and nothing is adjusted.
     - Budget tests (tests/test_divjitter.py).
   * - R9
     - The relock time sums to 3.0 us, and a preset on vctrl alone reaches
       C1 only through R, leaving over half the offset after 0.2 us.
     - minor
     - Sums corrected. The preset drives the top plate of C1 as well.
     - Pump bench (cp): preset voltages on vctrl and c1top. Row relock at
       every corner (bench model): 1.02 to 1.80 us for the 12 mode
       changes.
   * - R10
     - N = 32 at 90 MHz/V would need 317 uA against a 252 uA DAC.
     - minor
     - The model prints the code each mode needs at each corner and fails
       outside 1 to 63.
     - Model bench (model): codes 12 to 23 at the three corners, and the
       model's pump and ring count a code outside its range in
       assert_failures, which fails the bench when it is not zero.

2 Cases from a second review
============================

A second reading of the plan and the specification, with no simulation,
gave four more cases. Their state is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Calibrate at 0 C, then let the die warm. The rsil loads drift the
       ring by about 0.3%/K, which uses up the tuning left after
       calibration in a few kelvin.
     - serious
     - The ring loads are rppd, not rsil. The drift at the mode 3 point is
       -0.045 %/K, 4.7% or 0.30 V of vctrl from 0 to 105 C, inside the
       tuning left after calibration. No compensating varactor is used.
     - Drift runs of the oscillator at 0, 25 and 105 C (ring drift note), and
       the model bench at slow and fast, which fits the ring at both ends of 0
       to 105 C, calibrates at each end and sweeps to the other (row
       temperature_hold). Not met: 6 of 16 sweeps lose lock (clean-clone CI
       run of commit eacc9a6, 2026-12-22, model fitted to the schematic). Open
       item hoarlo:spec:temperature_hold.
   * - S2
     - With the reference stopped, a self-biased receiver sits at its
       threshold and can toggle on noise, so loss of reference is never
       flagged and the logic sees runt clocks.
     - serious
     - Hysteresis of about 70 mV at the receiver's inverter input, below
       the smallest reference (145 mV there) and above a 12 mV residual.
     - Receiver bench (refrx) and the project's row refrx_quiet: no
       ref_clk edge in 1 us with 10 mV at 100 MHz or at 3.2 GHz on the
       stopped pad, at every corner.
   * - S3
     - A mode change to stored codes made at another temperature never
       locks, and no calibration is started because lock never rose.
     - serious
     - An acquisition time-out clears that mode's valid bit and calibrates
       once; a second failure sets cal_fail.
     - Logic bench (logic), cases stale_codes and stale_after_calibration:
       after the ring's frequency is scaled in the model, a mode change to
       the stored codes fails the band check at vmid and calibrates at once
       (before 2026-12-23 it waited for the acquisition time-out), and a
       failure after that calibration sets cal_fail with cal_done and the
       valid bit clear (logic.failures = 0, typical parameters, Icarus,
       2026-12-23, commit 8341728).
   * - S4
     - The lock detector wants an exact count, which a locked loop can miss
       in every window where a div4_clk edge falls inside the gate's skew.
     - moderate
     - Accept the target count +-1 over 32 cycles. pfd_wide still rejects
       a real frequency error of that size.
     - Logic bench (logic), cases lock_count_phase0 to lock_count_phase7:
       gate opening and closing delays of 0.3 and 1.1 ns, swept over eight
       gate phases, and the logic fault logic_lock_exact (an exact count)
       caught with 9 failed cases (signoff run --only faults, 2026-12-21).

3 Findings on the first loop
============================

The first whole-loop version was read as built (netlists, benches, the loop
bench's runs and the notes), and benches were run where a finding needed a
figure. Each finding, its fix and the test or run that covers it are listed
in the following table. "Not yet covered" names the part that will cover it,
and every such finding has an entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ten transistor cycles at typical started 1.11 ns off lock. The
       AC-coupled receiver delays the first host edge by 1558 ps and later
       edges by 307 to 372 ps, and the aligned edge was the run's first.
     - serious
     - Probe and run drive the host clock from time zero with one edge
       history, the run's grid is the probe's delayed, the detector is
       enabled between the previous cycle's edges and the aligned pair, and
       a start error over 25 ps fails the bench.
     - Loop bench (loop): short_start_error_ps at every corner, -0.28,
       -0.52 and +2.62 ps at typical, slow and fast on the circuits of this
       version (clean-clone CI run of commit 98903b3, 2026-12-22, schematic).
   * - F2
     - loop.locked in split mode was one composite figure. A run could be
       called locked while still moving, "started in lock" was never
       checked, and the whole run never checked 32 cycles a period.
     - serious
     - settling_locked, settling_count_ok, short_count_ok,
       short_correction_ok and short_start_error_ps are printed beside
       loop.locked, which is their conjunction. A verdict is refused on a
       run without 32 cycles after its settling cycle or still drifting by
       5 ps, and the count is checked in every mode.
     - tests/test_loopmeas.py (known sequences, both orders of the worst
       pick, garbled and missing input) and the note Lock verdict on a run
       still moving.
   * - F3
     - The whole transistor loop needs about 73 CPU minutes a corner after
       a 0.5 ns step, beyond 30 minutes a corner.
     - note
     - The two runs that the specification allows stay in CI. The whole
       run at typical is `make loop-whole`, recorded in runs/.
     - runs/loop_whole_typical.txt: the whole transistor loop at typical on
       the present pump (make loop-whole on commit 491fec8, 2026-12-22,
       schematic) locked, static phase -46.3 ps, spread 4.2 ps, drift -3.2 ps,
       settled 972.5 ns after the step, 138.3 CPU minutes. It ran on the filter
       before finding G1's and was not run again on the present one (open item
       loop_whole_transistor). The first whole run is in
       runs/loop_whole_typical_first.txt.
   * - F4
     - Up gave more charge than dn for equal pulses, 67 to 82 ps at
       typical and 113 to 175 ps at slow, because the two switch drives
       were built differently and turned the switches on at different
       points of their edges.
     - serious
     - Both switch pairs are driven by two copies of one CMOS cell
       (steer), a cascoded latch shifter with matched true and complement
       paths swinging rail to rail on vdda, so both turn on from the same
       edge polarity. The dn DAC sits behind an isolation cascode and the
       dn dump switch breaks after its output switch makes, because the
       charge of the DAC's drain node had left 28 to 37 ps of skew.
     - Pump bench (cp) rows pump_charge_skew and pump_pulse_margin at
       every corner: skew +3.13, -8.65 and +5.67 ps at typical, slow and fast
       against 20 ps (clean-clone CI run of commit eacc9a6, 2026-12-22,
       schematic; notes on the pump's switch drive and charge skew).
   * - F5
     - The replica-biased amplifier of the specification was not built;
       up exceeded dn by 4.65% at 0.5 V at slow.
     - serious
     - A replica branch and its amplifier set the up side, which is a DAC of
       63 gate-switched 4 uA units on a master line that no code switch
       moves, so a code change never reaches the replica loop (note Replica
       amplifier of the pump too slow for a code change, section 3).
     - Pump bench (cp) row pump_match at every corner: +0.36, +0.35 and
       +0.43% over the window at codes 12 and 25 against 5% (clean-clone CI
       run of commit eacc9a6, 2026-12-22, schematic). At code 1 at slow up is
       10.5% under dn (open item pump_low_code_match).
   * - F6
     - The pump drew 1.48 mA from vdda against 0.6 mA, 0.9 mA of it in
       the two drive tails, and one instance name was used twice.
     - moderate
     - Follows from F4.
     - Pump bench (cp) row pump_vdda_current at every corner: 477, 401 and 560
       uA at typical, slow and fast against 600 uA (clean-clone CI run of
       commit eacc9a6, 2026-12-22, schematic).
   * - F7
     - Kvco at 3.2 GHz is 505 MHz/V, twice the plan's, and the local slope
       misses the secant by -19.6% at slow and +19.5% at fast, so the
       loop-gain spread gives 1.67 to 3.33 MHz.
     - serious
     - Varactor taps from vbg with an RC filter, a smaller varactor share
       or a finer pump step, and the trim budget closed with measured
       terms.
     - Rows loop_bandwidth and phase_margin in every mode and corner after trim
       (bench model). The varactor taps come from a copy of the vbg-derived
       ring bias through RC filters, with hv PMOS varactors. The model bench
       gave 2.31 to 2.68 MHz and at least 63.66 deg over every mode and
       corner on the filter of finding G1 (clean-clone CI run of commit
       98903b3, 2026-12-22, model fitted to the schematic). The local slope is -5.8%, +7.1% and -9.0% of the
       secant at typical, slow and fast (bench vco, same run), so
       kvco_flatness stays open at fast.
   * - F8
     - The varactor taps follow vdda with no bypass, about -430 MHz/V of
       supply pushing in mode 3 (estimate).
     - serious
     - As F7.
     - Row vco_supply_pushing (bench push): +1.28, +2.76 and -3.48 MHz/V at
       typical, slow and fast against 100 MHz/V with the tap mirror widened
       for the crossings and the bench's window started by amplitude
       (signoff sim push, 2026-12-23, commit 3f11b52, schematic), against
       -347 MHz/V at typical with the taps on vdda; row
       vco_supply_pushing_hot_low at ff, 105 C and low supply, -20.20 MHz/V
       (note Oscillator supply pushing at the fast, hot, low-supply
       crossing).
   * - F9
     - The ring tails mirror a diode 40:1 with no filter, so its flicker
       noise reaches all three tails.
     - moderate
     - RC filter of kit parts on the mirror gate.
     - The tail mirror gate is filtered (about 0.3 us). The bias share of the
       jitter estimate at typical fell from 2.75 ps to 1.35 ps (bench model,
       clean-clone CI run of commit eacc9a6, 2026-12-22, estimate), and 1.13 ps
       on the filter of finding G1 (commit 98903b3).
   * - F10
     - No phase-noise or jitter estimate of the ring exists.
     - serious
     - Impulse sensitivity from 20 to 50 charge kicks and .noise at the
       cycle's bias points, per source.
     - Row jitter_3g2 at typical (bench model, clean-clone CI run of commit
       98903b3, 2026-12-22): 3.63 ps rms, an estimate from simulated
       sensitivities and device noise, with the ring at 3.39 ps, the noise on
       its bias current at 1.13 ps and the pump at 0.54 ps (doc/jitter.md,
       phase noise by source in doc/phase_noise_typical.png). The estimate's
       closed-loop transfers leave out the loop's delay.
   * - F11
     - The slave latch is not smaller than the master, and the wires
       cwd2p and cwd4p and the level shifter's load and noise are in
       neither the slave's load list nor the noise bench.
     - serious
     - Smaller slave devices with a tail at least the master's, every
       load counted, the level shifter in the noise bench.
     - Bench div_noise and the budget at slow (2026-12-22, schematic,
       estimate). The slave runs 0.42 mA against the master's 0.38 mA on Nx=1
       devices, the kit's smallest, with 60 um load resistors, and every load,
       the 8 fF top-level wire included, is listed in the cell. The stage under
       test carries the wire and hoarlo_lvlshift, whose input load and noise
       are in the figure: 66.9 fs added at the output, 82.4 fs after the kick
       check, and 45.0 fs at typical in the model bench. The first stage's own
       load is not run apart (open item divider_noise_stages).
   * - F12
     - The div4 bench passed only to 5.125 GHz and drove the divider from
       an ideal pulse behind 50 ohm.
     - moderate
     - The div4 bench drives hoarlo_vcobuf from a sine behind the ring's
       load resistance, loads the chain with its next stages, and sweeps
       from 1.0 GHz to 1.6 times the corner's top band and to 7.5 GHz.
     - Rows div4_toggle and div4_top at every corner (bench div4, 2026-12-22,
       schematic): every point passes to the end of the sweep, 7.5 GHz at
       typical and slow and 8.93 GHz at fast. The level shifter's cross-coupled
       pair was halved and its followers raised to 150 uA (note div4_top at the
       slow corner).
   * - F13
     - The div4 bench stopped at typical with "timestep too small" at
       xbias.xq1 while nothing in the bias moved, a solver artefact.
     - moderate
     - The div4 bench runs trap with reltol=1e-4 and chgtol=1e-15. The stops
       were a NaN from the PSP model of the bias output device xbias.xmo_div2
       in one Newton iterate, which ngspice never leaves. No circuit or
       stimulus was changed. The other block benches keep gear, because the
       tighter setting cost the power bench 16.8 CPU minutes against 8.1, and
       the oscillator, duty, pump, spur and loop runs keep trap.
     - Rows div4_toggle and div4_top at every corner, and the div4 bench at the
       two corner crossings that had stopped (signoff sim, 2026-12-21,
       schematic, note Solver setting of the transient benches). The bias bench
       runs the same setting, because its mismatch samples met the same NaN in
       the core mirror of a starting copy (note Bias bench stops in mismatch
       samples). Open item solver_setting.
   * - F14
     - The ready filter hangs on the core gate line, so the comparator's
       trip kicks vbg by +35 mV the way it switched.
     - serious
     - Feed the filter from a buffered or cascoded line.
     - Bias bench with vdda ramped through the monitor's threshold both ways:
       row bias_ready_kick, at most 2.35, 1.73 and 2.69 mV over 10 mismatch
       samples at typical, slow and fast against 5 mV (clean-clone CI run of
       commit eacc9a6, 2026-12-22, schematic), 33.0 mV on the earlier circuit.
   * - F15
     - vbg has a sigma of 35 to 49 mV under mismatch because the core
       pair is one instance against one, and ready stays low in about 9%
       of parts at slow.
     - serious
     - Unit HBT arrays in the core, a lower trip ratio or a trim.
     - Bias bench, 10 fixed-seed mismatch samples at every corner: row
       bias_ready, ready high in all 30 samples, vbg sigma 6.7 to 8.9 mV,
       highest rising trip 2.279 V at slow (clean-clone CI run of commit
       eacc9a6, 2026-12-22, schematic).
   * - F16
     - The specification names rsil ring loads; the ring uses rppd.
     - deviation
     - Kept and listed, with its analysis in the datasheet and a run of
       the temperature hold.
     - Open item ring_loads_rppd. The temperature hold runs in the model bench
       at slow and fast (row temperature_hold) and is not met (note Lock lost
       across the temperature range).
   * - F17
     - Mutations of the measurement code left every test passing: the
       log scan for "timestep too small", the abs in the worst-deviation
       pick, the edge chosen in the kick set, and the checks for NaN,
       time running backwards or a changing vd.
     - serious
     - Tests added for each mutation: a deck that exits 0 with a failure
       in its log, both orders of the worst pick, a kick set with two
       crossings in both orders, NaN, time running backwards, a changing
       vd, and a known-answer figure of the budget's command.
     - tests/test_bench_ngspice.py, tests/test_loopmeas.py and
       tests/test_divjitter.py, with the mutations listed in the note Gaps
       in the divider-jitter tests.
   * - F18
     - Records that did not hold: the 16x miss absent from the open list
       with a wrong reason, figures with no run, the split run called the
       whole loop, a pending header that overstated, read_kick_set
       silent on missing files, duty seed 11 unlisted, unused bench aids.
     - serious
     - The 16x miss is listed with the reason that section 3.3 supports,
       figures without a run were named or marked as from a deck not kept,
       the Makefile and pending header were corrected, read_kick_set fails
       on a missing kick set, duty seed 11 converges with start values on
       the bias, and the README states selft=0. The bench aids that no
       bench ran (bias, oscillator, buffer, dividers, level shifter,
       driver) and the loop bench's --aids option were removed; the aids
       of the loop bench's fit and settling run stay, because every
       sign-off runs them.
     - Reading, and the tests of read_kick_set; the loop bench's tests of
       its set-up (tests/test_bench_ngspice.py, tests/test_loop_start.py).
   * - F19
     - mod0 and mod1 reach the divide-by-5 to 8 unsynchronised, so a
       change inside its setup window gives one mixed cycle.
     - minor
     - Change the modulus only while the detector is held in reset.
     - Logic bench (logic): a monitor case (modulus_changes) fails on any
       change of mod while the lock detector runs, over every mode change.
   * - F20
     - The rppd ring drifts about 4.7% from 0 to 105 C, 0.30 V of vctrl
       at typical and 0.40 V at slow, past the varactors' linear span when
       calibrated at one end.
     - serious
     - The lock point's allowed distance from vmid, the band step and a
       drift-tracking varactor tap set together.
     - Model bench (model) at slow and fast, with the real bias and each
       corner's own models and supplies: the ring is fitted at 0 and 105 C, the
       loop calibrated at each end and swept to the other in 100 us, and row
       temperature_hold prints temp_hold_ok and temp_hold_margin_mv. Not met
       (clean-clone CI run of commit eacc9a6, 2026-12-22, model fitted to the
       schematic): 6 of 16 sweeps lose lock, slow calibrated at 0 C and fast
       calibrated at 105 C, each in modes 1, 2 and 3. In the model a varactor
       tap that falls by 250 to 500 mV over the range holds every sweep. A
       trial with taps on two HBT diodes (280 to 304 mV of fall, commit 07c8dfe,
       not taken) still lost 4 sweeps and cost the gain's flatness at slow
       (note Gain and reach of the tracking taps). Open item
       hoarlo:spec:temperature_hold.
   * - F21
     - The short run checks only the count and the sign of the swing on
       C1, which the pump sets alone. The settling aid takes no vdda.
     - serious
     - Check the size of the short run's correction against the settling
       aid's prediction, and give the aid vdda.
     - Loop bench (loop): short_correction_error_pct, the largest difference
       of the short run's response from the settling aid's over the ten
       cycles, is 11.98, 16.45 and 8.77% of the step at typical, slow and fast,
       and loop.locked needs it within 20% (clean-clone CI run of commit
       98903b3, 2026-12-22, schematic). The aid has a vdda term.
   * - F22
     - The level shifters in front of the pump passed a 520 ps pulse at
       slow as 327 ps on up and 525 ps on dn, and the PFD reset width was
       set without the shifter's shortest pulse at fast.
     - serious
     - The current-mode stages and the latch shifters in front of the
       switches were replaced by the steer cell (F4). The PFD reset width
       exceeds the shortest pulse that passes the pump at every corner.
     - Pump bench (cp) row pump_pulse_margin at every corner: reset
       width less shortest passed pulse 276, 373 and 147 ps at typical,
       slow and fast (clean-clone CI run of commit eacc9a6, 2026-12-22,
       schematic).
   * - F23
     - The drawn divider's slave tail falls to about 0.23 mA at slow,
       where its transition is about 18 ps on the schematic.
     - moderate
     - Sweep the divider alone at slow up to 9 GHz with the wire loads
       raised 50% before drawing, and hold the tails up if the margin is
       under 1.3.
     - Not yet covered (row cmldiv2_toggle_slow, extracted). Open item
       cmldiv2_layout.
   * - F24
     - A clean-clone CI run took 79.5 minutes and 417 CPU minutes and
       failed on a time-out of the vco bench at fast under full load.
     - serious
     - Benches start rings and latches from defined states, measure a
       few settled cycles and drop points that no row needs. The settling
       run lets its step grow to 200 ps. Time-outs are set to at least
       twice each bench's run time under full load, and .ci/run prints its
       wall and CPU time.
     - The .ci/run output. The clean-clone run of commit 98903b3 (8 cores,
       2026-12-22) took 215.4 CPU minutes and 40.3 minutes of wall time beside
       a whole-loop run and other simulations, and every bench ended within
       half its time-out (the loop bench 25.0 to 30.7 minutes against 150).
       The run of commit bb221c1, with the same circuits and figures and a
       lighter load beside it, took 183.2 CPU minutes and 36.0 minutes of wall
       time, the loop bench 21.7 to 28.7 minutes (note Run time of the
       sign-off run by bench), but the run of commit 82c4137 took 225.9 CPU
       minutes and 40.4 minutes. Open item signoff_cpu_time.

4 Findings on the logic, the model and the corners
==================================================

The design with the logic and the real-number model was read against the
specification and the plan, and runs were made where a finding needed a
figure (a clean-clone CI run, the model's step run at typical and slow, a
ring run with vctrl held, the model bench's filter deck at slow, the div4
bench at its two failing crossings, and ten slips applied to copies of the
logic). Each finding and the test or run that covers it are listed in the
following table. "Not yet covered" names the part that will cover it, and
every such finding has an entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Slow, mode 1: the margin of 56.05 deg sits at the filter's own
       ceiling of 56.87 deg (1 + C1/C2 = 11.3 with the varactors), and the
       divider delay of 1.0 ns and the preset taps measured at the corner
       take it to 55.04 deg in mode 3.
     - serious
     - C2 comes down so that 1 + C1/C2 with the vctrl load is at least 16
       at every corner, R and C1 are set again for 2.5 MHz, and the loop
       figures take the divider and detector-to-pump delays as
       exp(-s tau) and the taps measured at the corner.
     - Model bench (model) rows loop_bandwidth and phase_margin, with the
       loop's figures taking the divider and detector-to-pump delays as
       exp(-s tau) and the trim code at the preset taps measured at the
       corner: C2 is 1.00 pF drawn, so 1 + C1/C2 with the varactor and wire
       load is at least 18.5 at every corner, and the margin is 63.66 to 65.00
       deg and the bandwidth 2.31 to 2.68 MHz over every mode and corner
       (clean-clone CI run of commit 98903b3, 2026-12-22, model fitted to the
       schematic; note Phase-margin headroom of the loop filter).
   * - G2
     - Calibrate mode 3, disable, let the ring drift, enable: the stored
       band is caught only by the 1000-cycle acquisition time-out, about
       27.3 us against 25 us.
     - moderate
     - A start from stored codes checks the stored band with a short count
       at vmid, or the valid bits clear on disable. Taken: every start
       from stored codes (re-enable, mode change, reference return) counts
       the stored band at 1.25 V for 64 cycles and recalibrates at once
       when the count misses 64·M by more than 0.625% of M.
     - Logic bench (logic), cases reenable_stale (ring scaled by 0.94,
       locked 17.69 us after enable, against 27.38 us on the logic before),
       reenable_stored and stored_band_drift (signoff sim logic, typical
       parameters, Icarus, 2026-12-23, commit 8341728).
   * - G3
     - A time-out after a fresh calibration leaves cal_done and the mode's
       valid bit set beside cal_fail.
     - moderate
     - Store the codes and set cal_done only when lock is reached after a
       fresh calibration. Taken: a calibration clears its mode's valid bit
       when it starts, and the codes and cal_done are written at the lock
       that follows it.
     - Logic bench (logic), cases stale_after_calibration (cal_done and the
       valid bit clear after the time-out) and cold_start_mode0 to 3
       (neither set before lock), 2026-12-23, commit 8341728.
   * - G4
     - The preset time constant, ready delay, ring settling and detector
       window in the model are planning values, and the logic bench runs
       on one parameter file computed for the typical corner.
     - moderate
     - The model bench measures them at its corner, and the logic bench
       runs on the model bench's fits at typical and at slow.
     - Not yet covered. Open items model_timing and vco_tap_start: a trial
       that measured the four parameters at each corner and ran the logic
       bench on the fits (commits d2d0458 to 214f7b4) was reverted,
       because the ring's measured start after vco_en made the model's
       cold start into mode 0 fail at typical (note Ring start after
       vco_en in the model). With that start the rows cold_start and
       relock are not met on the circuit (same note, section 5).
   * - G5
     - A reference lost while the ring is off or in the bias wait is never
       flagged, the guard is off during acquisition, and the loop bench
       picks its pump code by its own rule.
     - moderate
     - A reference watch that runs while the ring is off, the guard
       enabled in acquisition, the loop bench's code from the logic's trim
       law, and a case count in the logic bench's reader. Taken: vco_en
       and preset_en are the registered enables and ready, so the ring and
       the 1.25 V preset start from ready even with ref_clk stopped and the
       fb_clk watch counts; guard_en is set in acquisition too; the loop
       bench takes its code from round(Ktrim·M/dcount) with the RTL's
       Ktrim on its counts between the preset taps (hoarlo/trim.py).
     - Logic bench (logic), cases lor_bias_wait (lor 33 fb_clk edges after
       ready) and lor_acquisition (vctrl within 0.86 to 1.16 V, against a
       rail before), and the reader's test with a case missing
       (tests/test_bench_logic.py), 2026-12-23, commit 8341728; the loop
       bench's code from tests/test_trim.py and the loop bench at every
       corner in CI.
   * - G6
     - A clean-clone CI run took 72.3 minutes and 325 CPU minutes, with the
       loop bench's chain of decks setting the wall time.
     - serious
     - Independent runs of the loop bench side by side, repeated work
       trimmed, no row, corner, sample or case dropped.
     - The .ci/run output. The loop bench runs its settling run and its
       transistor run side by side after the fit, and the clean-clone run of
       commit 98903b3 took 40.3 minutes of wall time and 215.4 CPU minutes on
       8 cores (2026-12-22), against 49.9 and 193.7 for commit 491fec8, with
       the loop bench at slow still the chain that sets the wall time (note
       Run time of the loop bench, section 8). The run of commit bb221c1 took
       36.0 minutes and 183.2 CPU minutes with the same figures.
   * - G7
     - Files said that a person made an estimate.
     - minor
     - Each file names the closed form or the bench figures behind it.
     - benches/logic/typical.params, its copies among the model-fit test
       cases, the logic bench's no_corners text, hoarlo/bench/model.py,
       doc/ctrl.md, doc/model.md and the README describe the typical
       parameters as computed from closed forms, design values and the
       block benches' figures. The parameter file itself is still the one
       that G4 replaces.
   * - G8
     - The logic bench checks that lock came, not what calibration
       computed, so a trim code one step off passes every case.
     - moderate
     - Check the stored pump code against the trim law from the run's own
       counts, every register's read-back and both edges of the lock
       window.
     - Logic bench (logic): after each calibration that locks, the bench
       replays the search, refine, dcount and round(Ktrim·M/dcount) from
       its own counts of the model's prescaler and compares them with the
       kvco, code and count registers and the codes the model runs on;
       cases lock_window_plus1, minus1, plus2 and minus2 hold every window
       one and two counts off in both directions; 48 cases and 580 checks,
       0 failures (typical parameters, Icarus, 2026-12-23, commit 8341728).
       Slips applied to copies (trim code one step high, kvco register
       one high, lock window two wide, refine keeping the farther band)
       were each caught by 2 to 12 cases (note Logic bench blind to the
       computed codes).
   * - G9
     - The short run starts with the ring still drifting (tail bias
       settling after the ring starts, about 9 MHz with a 15 ns time
       constant), so its correction looks about 1.3 times faster than the
       loop's.
     - serious
     - Start every ring run from a settled tail bias, with a printed check
       of the drift between the last two 10 ns windows.
     - Loop bench (loop): the lock probe and the short run start from the
       saved state of a 60 ns lead-in, and short_ring_drift_mhz, the drift
       between the last two 10 ns windows before the detector's first compared
       edges, is -0.156, -0.048 and -0.146 MHz at typical, slow and fast
       against a limit of 0.2 MHz that fails the bench (clean-clone CI run of
       commit 98903b3, 2026-12-22, schematic; notes Ring drift at the start of
       the short run and Saved start state of the loop decks). model_agreement
       is judged on that run: 7.98, 9.95 and 4.93%.

5 Findings on the filter with phase-margin headroom
===================================================

The design with the redrawn loop filter was read against the
specification, the plan and the earlier findings, with a clean-clone CI
run, a ring run at typical from the DC operating point, the guard bench on
the new filter and the whole transistor loop at typical. Each finding and
the test or run that covers it are listed in the following table. Every
finding not yet covered has an entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The ring's tail gate and varactor tap filters settle with about
       0.36 us and longer, so the short run drifts by about 0.1 MHz every
       10 ns after its 60 ns lead-in, and the whole transistor loop locked
       at -43.3 ps against -1.1 ps in the settling run.
     - serious
     - Start the slow nodes at their running values and judge the start by
       the phase that the whole run's drift adds over the ten cycles.
     - Not yet covered. Open item ring_slow_nodes.
   * - H2
     - model_agreement uses the loop bench's own probe fit, so a fault in
       the model bench's ring fit cannot move it.
     - serious
     - Compare on the model bench's fit procedure for the short run's band,
       with a cross-check of Kvco within 5%.
     - Not yet covered. Open item model_comparison_fit.
   * - H3
     - With C2 at 1 pF the loss-of-reference dip is 524 mV at typical and
       code 25, and nothing in CI runs the guard.
     - moderate
     - Cut dn once it has been held a few nanoseconds without a reference
       edge, a short guard bench in CI and a row for the peak excursion.
     - Not yet covered. Open items guard_excursion and guard_bench_time.
   * - H4
     - The model bench's filter deck leaves out the pump's own vctrl load
       and the tap filters, and C2 is taken at 1.25 V.
     - minor
     - The filter deck carries both, and the loop figures take C2 at each
       mode's lock point.
     - Not yet covered. Open item vctrl_loads.
   * - H5
     - The bench scripts import each other in a circle, with the shared
       deck writers in the jitter estimate's module.
     - minor
     - One deck module that every bench imports, imports running one way.
     - Not yet covered. Open item deck_module.
