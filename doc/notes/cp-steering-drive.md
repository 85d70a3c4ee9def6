# Steering drive of the up and dn switches

This note records the current-mode drive that hoarlo_cp used before the CMOS switch drive (see the note on the switch drive). The circuit and figures below are no longer those of the pump.

## 1 Design

The up and dn switch pairs of hoarlo_cp are driven by one differential current-mode stage each, in place of the latch level shifters. The up stage is an npn13G2 pair with a 0.5 mA tail from ib_cp and 7 kΩ-class rppd loads to vdda, so its outputs swing from vdda down to about 0.8 V. The dn stage is an hv PMOS pair with a 0.4 mA tail from vdda and rppd loads to vss, so its outputs swing from 0 V up to 1.5 to 1.9 V. Both pairs take true and inverted copies of the gated up or dn signal from kit inverters on vddd, and each drives its switch pair directly. An idle switch has its gate at vdda (up) or at vss (dn), so the off pump does not leak at either window end.

## 2 Failures met

The hv PMOS switches need about 1.2 V of gate drive at 100 µA. A stage with an hv NMOS pair and loads to vdda left the up gate at 0.57 V (typical) to 0.92 V (slow), and the up current fell to 46 µA because nup rose to 2.44 V. The npn pair and 12 µm switches in a well tied to nup keep nup at 1.79 to 1.95 V over the corners (schematic operating point).

A first version placed a vdda inverter after each output of a PMOS pair stage. The inverter threshold sat near the top of the 1.3 to 1.5 V swing, so every up pulse was shortened on both edges and every dn pulse was lengthened. At typical the skew was 200 ps for a 300 ps pulse (shortened cp bench, schematic), and the inverters were removed.

## 3 Results

The cp bench compares the charge of up and dn pulses of 100 to 1000 ps at vmid and code 25, as charge-time (charge over the static current). The figures are listed in the following table. The typical column comes from the cp bench on the schematic as committed. The slow and fast columns come from a shortened cp bench (pulse test only) on a schematic that differed only in the up mirror cascodes (m=40 in place of m=25 on both sides).

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| charge_skew_ps, 0.3 to 1 ns | 82 | 177 | 37 | 20 |
| min_pulse_ps | 250 | 400 | 200 | 200 at slow |
| up charge-time of 500 ps, less 500 | 6 | -13 | -5 | |
| dn charge-time of 500 ps, less 500 | -76 | -178 | -40 | |

A pulse passes when both sides deliver at least half its width as charge-time. The up side keeps the pulse width within 25 ps from 500 ps up, but the dn side loses a nearly constant charge-time of about 75 ps at typical and 150 to 180 ps at slow. The cause of the dn loss is not yet found. Widening the dn switches from 4 µm to 10 µm changed it by less than 20 ps at slow, so dn switch headroom is not the main cause.

The two stages raise the vdda current of the pump from 486 µA to 1480 µA at typical (cp bench, idle at code 25), which is over the block budget of 0.6 mA.
