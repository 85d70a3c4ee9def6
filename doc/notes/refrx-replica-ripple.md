# Replica threshold ripple

## 1 Failure

With a 0.3 Vpp reference, the replica threshold node vrep of hoarlo_refrx moved by 32 mV peak-to-peak at 100 MHz (typical, schematic). That is half of the bias offset that keeps the receiver quiet once the reference stops.

## 2 Cause

The 20 kΩ bias resistor joins vrep to the AC-coupled input, which swings by the full reference amplitude, and vrep was held only by the replica inverter and 1 pF.

## 3 Fix

vrep now has 4 pF to ground. The same case gives 5.5 mV peak-to-peak.
