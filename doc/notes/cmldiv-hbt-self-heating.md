# HBT self-heating in the divide-by-4 chain

## 1 Failure

The first transient of benches/div4.sp stopped within the first input period with "Timestep too small", naming a follower or tail npn13G2 of hoarlo_cmldiv2 or hoarlo_lvlshift. Later transients in the same session ran. The log showed "The temperature limiting function received NaN" at the start. It happened only with hoarlo_lvlshift and its flip-flop load both in the deck, at every corner, with or without an operating point (uic with a supply ramp failed the same way). A .nodeset on the level shifter output cured one version of the circuit but not the next.

## 2 Cause

The self-heating node of the kit HBT model is driven to NaN during the Newton iterations, and the solver cannot recover on the first time point.

## 3 Fix

Every npn13G2 in both cells is instantiated with selft=0. The hottest device dissipates about 0.7 mW, and the thermal node of the model showed a rise of 1.8 K at typical before the change, so the effect on the circuit is negligible.

## 4 Extended to every cell

The same NaN stopped the duty bench at the slow corner (see the note on the duty bench operating point). Every npn13G2 of every cell and bench now carries selft=0. The ring stage is the hottest device, at about 3 mW an instance, so its frequency in these runs is that of a die without self-heating. The vco bench is the figure of record for the tuning range, and it was run with the change.
