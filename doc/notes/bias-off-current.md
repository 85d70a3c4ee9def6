# Bias current with pll_en low

## 1 Failure

With vdda up and pll_en low, hoarlo_bias drew 40.7 µA from vdda at typical, although the core and every output were off.

## 2 Cause

The vdda comparator loses its tail current when the core is off, and its output floated near 1.1 V. The hv inverter behind it then conducted from vdda to ground.

## 3 Fix

A PMOS switch holds the comparator output at vdda while the block is disabled. The disabled current is now 4.9 µA at typical, most of it in the vdda divider.
