# Phase node of the oscillator bench aid

## 1 Failure

The first closed loop on bench aids stopped with "timestep too small" at 0.94 ns, with the oscillator aid's phase node at 1.6e24 V in the operating point.

## 2 Cause

The phase node integrates the frequency on a 1 F capacitor with a 1e15 ohm leak. Its source was gated with u(time), which is 1 at the operating point in ngspice, so the operating point put the whole frequency through the leak.

## 3 Fix

The source is now gated with `time > 0 ? ... : 0`, so the phase starts at zero. The same gate is used in the phase-domain aid of the oscillator and divider chain.
