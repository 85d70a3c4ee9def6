# Duty bench operating point with the bias

## 1 Failure

In the mismatch run of the duty bench at slow (10 samples, schematic), the operating point of sample 1 failed. The log showed "The temperature limiting function received NaN", then gmin and source stepping failed, and every node of hoarlo_bias read NaN.

## 2 Cause

The message comes from the self-heating node of the npn13G2 model, and no transistor of hoarlo_bias has that node, because all carry selft=0. The self-heating devices in that deck are five bench transistors without selft=0: the diode loads on ib_div2, ib_lvl and ib_cp, and the two emitter followers behind the first divider. A single self-heating npn13G2 diode fed by an ideal 50 µA source prints the same message at slow, so it is a hazard of the model rather than of the bias. Once the solver holds a NaN, every node reads NaN, and the bias nodes are simply listed first.

The operating point of sample 1 (slow, seed 1, same netlist) was rerun with single changes. The results are given in the table below.

| change to the sample 1 netlist | operating point |
|---|---|
| none | fails |
| selft=0 on the two followers | converges |
| selft=0 on the three diode loads | fails |
| selft=0 on all five | converges |
| .nodeset on the bias core (diagnosis only) | converges |
| 2.5 kΩ source resistor on every bias output (trial) | converges, seeds 5, 12 and 16 of 20 fail |

Seeding the bias core cures sample 1, but so does any change that moves the solver path. The resistor trial only moved the failure to other seeds, so it was not kept.

## 3 Fix

The bias circuit is unchanged. The five bench transistors of the duty bench must carry selft=0, as every cell already does. The loads of the bias bench now carry selft=0 as well.

## 4 Verification

All runs below are schematic simulations. They are listed in the following table.

| run | result |
|---|---|
| duty bench with selft=0 on its five transistors, slow, samples 1 to 10 | all converge, duty_pct 48.32 to 52.30 % |
| bias with seven diode loads, operating point, seeds 1 to 20 at typical, slow and fast, loads with and without self-heating | all converge |
| bias bench, typical, slow and fast, no mismatch | all run, typical figures as before (vbg_v 1.2018 V, ib_mean_ua 49.93) |
| bias bench, typical and slow, samples 1 to 10 | all run |
| bias bench, fast, samples 1 to 10 | sample 1 stops, see section 5 |

Samples 2 to 10 of the duty bench give the same duty_pct as before the change to within 0.005 %.

Seed 11 of the duty netlist at slow still failed its operating point in that version of the bench, with every npn13G2 at selft=0. Seed 11 is not among the 10 samples of the duty row. The present duty bench gives the bias block .nodeset start values, and with them seed 11 at slow converges (see the note on the operating point of duty seed 11).

## 5 Open

In the bias bench at fast, sample 1 stops with "Timestep too small" at 37.45 µs, naming the unit transistor of the core in copy A. At that time vdda is rising through 2.19 V and the vdda comparator is tripping (its output falls through 1.0 V while tap and vbg both sit near 1.168 V). The bench as it was before the load change stops at the same time, so the load change is not the cause. The cause has not been found yet.

With gear integration, which the bias bench now uses for the reason given in *Timestep too small in the div4 bench*, sample 1 at fast runs to the end (vbg 1.1705 V, ready falling at vdda of 2.148 V). Of samples 1 to 10, samples 4, 8 and 10 stop instead, with "timestep too small" just after the enable of copy A rises (3.58 µs, node en_n of copy A) or while vdda of copy B ramps (2.87 and 2.90 µs, the unit core transistor and en_n of copy B) (bias bench, fast, schematic, 2026-12-20). Gear does not cure this bench. With KLU, gear and trap each stop at sample 5 alone (21.4 µs at enb_h of copy A with gear, 1.58 µs at the unit core transistor of copy C with trap). The cause is still not found.

The present circuit, with eight core instances a side, still stops in one of 10 samples at fast and two of 10 at typical (note Bias bench stops in mismatch samples).
