# Run time of the loop bench

## 1 Failure

The whole transistor loop does not fit the 30-minute aim for one corner. At typical the 1.2 µs main run took 193,457 accepted time steps with none rejected, at 4.2 Newton iterations and 24.7 ms of CPU a step, which is 81 CPU minutes. With its six probes the bench took 83.5 CPU minutes.

The split bench that stands in for it in CI then took about 50 CPU minutes a corner (clean-clone CI run), more than CI can give three corners beside the other benches.

## 2 Cause

The cost of a step is set by the PSP evaluations of every MOS device, including the static ones in the bias block and the pump's control shifters and the kit standard cells of the detector and divider. KLU does not change it. The split bench spent its time as follows (bench loop as it was, typical, 2026-12-20, schematic, on a machine running seven other simulations).

| part | steps | CPU |
|---|---|---|
| four fit probes of 35 ns, 6.25 ps steps, detector, pump, filter and divide-by-M as aids | 5,950 each | 81 to 84 s each |
| aid probe of 35 ns, 20 ps steps | 1,870 | 45 s |
| settling run, 1.2 µs at 20 ps | about 60,000 | 10.2 min for the first 600 ns of the present deck held at 20 ps (30,727 steps) |
| whole-loop probes of 35 ns, one or two | 5,600 each | not run again |
| short run, 11.5 reference periods after a lead of 15 to 25 ns | about 21,000 | not run again |

The run was stopped during its settling run, so the last two parts were not measured. At the 52 ms a step that the short run took under full load in CI, they come to about 5 and 18 minutes.

The settling run held its step at 20 ps although between reference edges only the aid's own clocks move fast in it. Every probe ran 35 ns where a few settled cycles are enough, and the short run repeated its probe's lead.

## 3 Fix

The circuits are unchanged. The changes to the runs are listed in the following table.

| change | before | now |
|---|---|---|
| probes | 35 ns, frequency from 15 ns | 19 ns, frequency from 8 ns, one length for fit and alignment |
| fit probes | band search, secant search, then two gain probes | band search, then two gain probes across the guessed lock point |
| settling run step | 20 ps | up to 200 ps with trtol=1, div4_clk of the aid held low |
| aligned edge | the first fb_clk edge after 15 ns | the first after 8 ns, with the host clock from time zero |
| short run end | 11.5 periods after the aligned edge | 2 ns after the tenth reference edge after the step |

The ring starts from its kick at 10 ps and the CML latches from theirs, both deterministic, and the divide-by-M counter from its operating point, which the probe and the run share. The short run cannot be shorter than its probe's lead plus ten reference periods at 6.25 ps, so it stays the largest part.

## 4 Results

The figures below are CPU minutes of bench loop runs of 2026-12-20 (fast ending after midnight) on the schematic, with the pump of current-mode steering drive that preceded the CMOS-driven one, measured by the bench as the CPU time of its ngspice runs while seven to nine other simulations shared the machine's eight cores. Under that load a step costs about twice what it does on an idle core.

| corner | pump | fit | settling | short | total |
|---|---|---|---|---|---|
| typical | current-mode drive | 2.44 | 13.92 | 24.65 | 41.00 |
| slow | current-mode drive | 2.68 | 15.32 | 21.59 | 39.59 |
| fast | current-mode drive | 3.10 | 13.45 | 26.65 | 43.20 |

The slow run was made before rshunt was added to the decks (Operating point of the loop decks at fast, section 3), and is otherwise the present bench. The short run took 57 to 71 ms a step on the loaded machine, against 24.7 ms for the whole loop on a less loaded one, so on an idle core the bench is estimated at about 20 CPU minutes a corner. That was not measured, because the machine was never idle.

The figures of the same runs are given in the following table. The short run started within 0.4 ps of lock at every corner, counted 32 ring cycles in every reference period and corrected with the right sign.

| figure | typical | slow | fast |
|---|---|---|---|
| settling_locked | 1 | 0 | 1 |
| settling_static_phase_ps | -80.5 | -154.5 | -50.7 |
| settling_spread_ps | 5.4 | 5.1 | 2.0 |
| settling_drift_ps | -3.17 | -4.77 | -1.28 |
| settling_settle_ns | 572.5 | 542.5 | 532.5 |
| short_start_error_ps | -0.37 | 0.29 | -0.11 |
| short_first_error_ps, short_last_error_ps | -508.8, -176.4 | -504.5, -248.2 | -505.5, -122.4 |
| short_c1top_mv | -3.28 | -1.17 | -5.71 |
| short_count_ok, short_correction_ok | 1, 1 | 1, 1 | 1, 1 |
| locked | 1 | 0 | 1 |

With the pump of CMOS steering drives, the settling run at typical (bench loop, typical, 2026-12-21 00:13, schematic) locked at a static phase of +10.0 ps, spread 6.3 ps, drift -3.39 ps, settled 582.5 ns after the step, for 14.6 CPU minutes including its probe. Its short run was stopped unfinished, so loop.locked on that pump was not measured.

With the present pump (isolation cascode under the dn switches), the settling run at typical locked at a static phase of -3.1 ps, spread 4.7 ps, drift -3.7 ps (bench loop, typical, 2026-12-21, schematic), in 14.3 CPU minutes with its probe, and the short run, run alone through the bench's functions with the whole-loop decks at rshunt=1e9, started 0.37 ps off lock, counted 32 ring cycles in every period and corrected with the right sign in 17.6 CPU minutes for its ten cycles plus 3.7 minutes for its two probes. At slow the settling run was still drifting at its end (-5.8 ps between the last two 16-cycle halves), so the bench refused a verdict.

## 5 In the sign-off run, and a coarser step that did not help

In the clean-clone sign-off run of 2026-12-21 (8 cores, all busy) the loop bench took 50.8 CPU minutes at typical and 50.3 at fast (fit 2.5 and 3.8, settling 17.5 and 17.6, short run 30.9 and 28.9), against 40.9 at typical on a lightly loaded machine, and the whole run took 240.5 CPU minutes. The loop bench's time-out went from 90 to 120 minutes, twice its loaded time and more.

A time step of 12.5 ps in place of 6.25 ps was tried to halve the short run (copies of the bench's own functions at typical and fast, 2026-12-21, schematic). It saved nothing: the whole-loop probe at fast took 1585 steps at 99.4 ms against 3081 at 51.8 ms, because each longer step needs more Newton iterations through the ring's and the latches' edges; and at typical both a fit probe and the whole-loop probe stopped with timestep too small in the buffer's HBT (xpll.xbuf.xq1) near 10 ns. The step stays at 6.25 ps. The sign-off run's CPU time is given in the note Run time of the sign-off run by bench.

## 6 Longer settling run

The settling run and the whole run end at 1.6 µs since the slow corner left a tail still moving at 1.2 µs (Lock of the loop bench at slow). With it the bench took 35.98, 35.70 and 31.59 CPU minutes at typical, slow and fast (signoff sim, 2026-12-21, schematic, one corner a core at a machine load of 4 to 6), of which the settling run took 12.73, 11.92 and 11.53. The 0.4 µs added about 7,900 steps, or 2.7 CPU minutes a corner on a lightly loaded core.

## 7 Lead-in

The lead-in of the short run (note Ring drift at the start of the short run) takes 9,620 steps at 6.25 ps. The bench runs of 2026-12-22 (signoff sim, schematic, beside five to seven other simulations on the eight cores) are listed in the following table, in CPU minutes.

| corner | fit | settling | lead-in | short | model | total | wall |
|---|---|---|---|---|---|---|---|
| typical | 2.19 | 21.01 | 10.08 | 24.80 | 0.71 | 58.79 | 61.3 min |
| slow | 2.81 | 22.04 | 10.89 | 34.09 | 0.72 | 70.55 | 73.3 min |

The lead-in took 63 to 68 ms a step. The lock probe from its state needed one probe at both corners where the earlier bench needed two, and the probe is 32 ns long in the present bench. At slow the operating point of each deck started from the saved state went through dynamic gmin stepping, about 6.4 CPU minutes for the lock probe and 6.1 for the short run, while at typical it converged at once. Against the earlier bench's 51 to 61 CPU minutes a corner, the lead-in and the slower operating points add about 10 minutes at typical and about 20 at slow, well above the 10% aimed at.

The loop bench on the merged bias, oscillator, divider and pump repairs (signoff sim on commit a063769, 2026-12-22, schematic, one corner a process beside a clean-clone CI run and other simulations) took the CPU minutes in the following table.

| corner | fit | settling | lead-in | short | model | total |
|---|---|---|---|---|---|---|
| typical | 0.83 | 9.60 | 5.32 | 12.81 | 0.32 | 28.87 |
| slow | 0.82 | 9.69 | 5.94 | 19.07 | 0.39 | 35.90 |
| fast | 0.99 | 9.40 | 6.19 | 14.83 | 0.33 | 31.75 |

At slow the lock probe from the lead-in's state went through gmin stepping again (311.8 s of CPU for 5170 steps), which accounts for most of the slow corner's extra time.

## 8 Settling run and short run side by side

The settling run on the phase-domain aid and the transistor run share nothing but the oscillator's fit, so after the fit they run side by side, one ngspice process each. Each run's CPU time is read from its own child processes (os.wait4), because the process-wide count of reaped children mixes the two. The short run's start point no longer tries the settling deck's solved bias nodes, which it had taken as a guess between BIAS_START and no start values without any run needing them.

At slow the bench gave the same figures as before, bit for bit, and took 35.63 CPU minutes (fit 0.80, settling 9.00, lead-in 5.09, short 20.38, model 0.34) and 26.5 minutes of wall time against 41.2 in the clean-clone CI run of commit 491fec8 (signoff sim on commit c3874b6, 2026-12-22, schematic, beside a whole-loop run and two to four other simulations).
