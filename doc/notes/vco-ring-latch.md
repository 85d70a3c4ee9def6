# Oscillator ring latched at power-up

## 1 Failure

The first three-stage ring did not oscillate. Every stage settled with the same output polarity and the differential output of the last stage sat at a constant value.

## 2 Cause

In hoarlo_ring_stage the transistor on inp drives outn, so a stage is non-inverting from inp to outp. Three non-inverting stages wired straight through form a latch, not an oscillator.

## 3 Fix

The loop is closed through a crossed pair: the first stage takes outn on its inp and outp on its inn. The ring then has one net inversion and oscillates from a small differential kick.
