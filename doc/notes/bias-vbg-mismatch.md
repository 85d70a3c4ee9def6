# Bias reference spread under mismatch

## 1 Failure

Under mismatch the reference vbg spreads far more than its temperature drift. The operating point of the bias with seven diode loads (schematic, seeds 1 to 20) gives the spread in the table below.

| corner | vbg mean | vbg sigma | vbg range | ready low at the corner supply |
|---|---|---|---|---|
| typical | 1.203 V | 38 mV | 1.151 to 1.320 V | 0 of 20 |
| slow | 1.212 V | 49 mV | 1.146 to 1.360 V | 2 of 20 |
| fast | 1.198 V | 35 mV | 1.149 to 1.305 V | 0 of 20 |

The bias bench at slow with samples 1 to 10 gives ready_vdda_v of 2.084 to 2.225 V and ib_compliance_pct of up to 11.3 %.

## 2 Cause

The kit draws the area of every npn13G2 instance with a sigma of 10 %, whatever its Nx. The core pair (one instance of Nx = 1 against one of Nx = 8) and the Vbe multiplier of the reference branch each take one draw, so the PTAT term and the Vbe term of vbg move by several millivolts each. The vdda monitor compares a divided vdda with vbg, so its threshold moves with vbg, and at slow a high vbg holds ready low at 2.375 V.

## 3 Open

The core and reference transistors should be split into several separate instances, so that the area errors average, and the monitor margin checked again under mismatch. This is not done yet.
