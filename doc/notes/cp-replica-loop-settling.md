# Replica amplifier of the pump too slow for a code change

## 1 Failure

A trial pump with the replica branch and its amplifier (a replica of the dn path and of the up path meeting at node rep, one amplifier stage with NMOS and PMOS input pairs driving the up sources' gate line vbp, a Miller capacitor of about 3 pF from rep to vbp) met every row of the cp bench at every corner, with up and dn matched within 0.29% over the vctrl window at codes 12 and 25. In the sign-off run of the merged design (clean clone, 2026-12-21, schematic) the model bench then stopped at every corner in its pump deck, which steps the code every 300 ns with vctrl held at vmid, as listed in the following table.

| corner | deck | code | current at the window's end less 20 ns, then at its end |
|---|---|---|---|
| typical | pump_dn | 32 | 131.850 to 133.708 uA |
| slow | pump_up | 32 | 148.578 to 143.024 uA |
| fast | pump_up | 1 | 5.192 to 4.861 uA |

## 2 Cause

The replica loop crosses over at 0.2 to 1 MHz (.ac runs of the trial with the bias block replaced by sources at its own ib_cp and vbg voltages), so after a code change vbp settles over microseconds. The up current follows vbp. The dn current moved too at typical, and that path was not traced. The loop of the whole PLL changes the code in the trim and at every relock, and the relock row allows 4 us, so a pump whose current settles over microseconds after a code change is a real fault and not a bench artefact.

## 3 Fix

The up side is now a DAC of 63 gate-switched units of 4 uA, each under its own cascode, on a master gate line that no code switch moves. Each bit switches the gates of its units between the master line and vdda, and the replica amplifier works on quiet copies of the bias lines, so a code change never reaches the replica loop. In the clean-clone CI run of commit eacc9a6 (2026-12-22, schematic) the model bench's pump decks passed at every corner, with up and dn within 0.1% at the trimmed codes (62.37 against 62.39 uA at code 15, typical), and the cp bench gave a match of +0.36, +0.35 and +0.43% over the window at typical, slow and fast. At code 1 at slow the up side is 10.5% under the dn side (open item pump_low_code_match).
