.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

=========================
Hoarlo design review table
=========================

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
     - Not yet covered. The model bench will print each mode's lock point
       against vmid at every corner and the logic bench will check the
       final compare.
   * - R2
     - Preset taps taken as fractions of vdda with a fixed trim constant,
       plus Kvco, pump and count errors, spread loop gain over 0.73 to
       1.34, which is 1.85 to 3.32 MHz of bandwidth.
     - serious
     - Taps from the temperature-flat reference, pump current within 5%
       over vmid +- 0.3 V, Kvco at the lock point within 8% of the secant,
       500-cycle counts. Worst case +-22% against a +-25% window.
     - Pump current against vctrl is printed by the pump bench (cp). The
       rows loop_bandwidth and phase_margin wait for the model.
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
       on C2 first (open item guard_excursion). The model case and the
       logic assertion are not yet covered.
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
     - Bias bench (bias): both supply orders and the ready threshold. The
       logic case with a late ready is not yet covered (logic).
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
     - Pump bench (cp): preset voltages on vctrl and c1top. The relock row
       waits for the model.
   * - R10
     - N = 32 at 90 MHz/V would need 317 uA against a 252 uA DAC.
     - minor
     - The model prints the code each mode needs at each corner and fails
       outside 1 to 63.
     - Not yet covered (model).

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
     - Drift runs of the oscillator at 0, 25 and 105 C (doc/notes,
       ring drift note). The bench that calibrates at one end and holds
       lock to the other is not yet covered (logic and model).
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
     - Not yet covered (logic). Listed in the open items.
   * - S4
     - The lock detector wants an exact count, which a locked loop can miss
       in every window where a div4_clk edge falls inside the gate's skew.
     - moderate
     - Accept the target count +-1 over 32 cycles. pfd_wide still rejects
       a real frequency error of that size.
     - Not yet covered (logic). Listed in the open items.
