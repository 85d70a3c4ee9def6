# Dump node with a one-sided pulse

## 1 Failure

With up held on and dn steered to the dump node, the dump node of hoarlo_cp fell from 1.25 V to 0.10 V in the typical operating point (schematic, first cut). The dn cascodes then left saturation, and the charge on their drains would have been shared with vctrl at the next switch-over.

## 2 Cause

The first dump amplifier was a single-stage pair of transconductors with 50 µA of tail current in all. While only one side of the pump is on, the dump node must take or give the whole pump current, up to 252 µA at code 63.

## 3 Fix

The amplifier is now two stages. A PMOS output sources up to several times Icp, and its sink is a copy of the current DAC plus 25 µA, so it always exceeds the up current. In the same operating point the dump node now sits at 1.247 V with up on and at 1.250 V with both sides idle. The cost is Icp + 25 µA of supply current (about 125 µA at code 25).
