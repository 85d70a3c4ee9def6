# Oscillator frequency after start-up

## 1 Failure

In the loop bench's open-loop probes the ring's period was still growing at the end of a 50 ns run. At typical (band 6, vctrl 1.25 V, detector, pump and filter as bench aids, schematic, 2026-12-20) the div4_clk period went from 1265.8 ps at 2 ns to 1268.4 ps at 15 ns and 1270.1 ps at 49 ns, so a frequency taken from one window differed by about 0.1% from the next. A lock point fitted on probes ending at 20 ns was 0.083% slow in a probe of the whole loop ending at 26 ns, and the bench needed a second probe of the whole loop (4.6 CPU minutes). The part of that offset that comes from the fit probes' bench aids was not separated.

## 2 Cause

Two nodes settle slowly once the ring swings. The varactor taps (vg0 to vg2) are resistive dividers that also feed twelve gates through 49 kΩ each, and the rectified swing moved vg0 by 9 mV with a time constant of about 30 ns. The tail mirror gate (ib_vco) fell by 3 mV over the same time. The ring itself starts within 2 ns from the kick at 10 ps.

## 3 Fix

The circuit is unchanged. Every probe of the bench now uses one window (8 to 19 ns) and one length, so the fit, the alignment and the run all see the same start-up, and the runs begin at the same point of it as the probes. The drift is also part of the short run, because the period grows by about 0.13% from 15 to 49 ns. The loop sees that as up to 13 ps a cycle of phase against the 500 ps step.
