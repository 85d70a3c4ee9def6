# Up compliance of the pump at code 63

## 1 Failure

With the replica amplifier in place, the cp bench swept vctrl with both sides on at code 63. The up current fell below the dn current as vctrl rose, and the match at the top of the window was -21.5% at typical and -36.6% at slow (bench cp, runs cp_typical and cp_slow, 2026-12-21, schematic). A private copy of the bench's sweeps at slow (step 125 mV) gave the two sides separately. The dn side held 222 to 229 µA over the whole window, while the up side fell from 229 µA at 1.0 V to 225 µA at vmid and 144 µA at 1.875 V. At code 1 the two sides match within 0.14% over the window in the same copy.

## 2 Cause

At 229 µA the up path runs out of headroom between vdda and vctrl. The 4 µm up switch alone drops about 0.35 V, and the cascode gate vcp is set for the code 25 density, so at code 63 the cascode's source rises and pushes the lv source into triode (fast, code 63, vctrl at the top of the window: xu0 at 2.576 V with vdda at 2.625 V). The amplifier then drives vbp as low as 0.98 V, which puts 1.6 V across the gate of the lv up sources.

## 3 Fix

Open. A wider up switch pair and a cascode gate that follows the code would restore the headroom, but both change the switch drive's load and the charge skew, which was not verified here. The modes use codes 12 to 23, where the match holds within 0.3% over the window. The bench no longer sweeps code 63, because the sweep cost about 45 s of CPU a corner.
