# Preset settling of the filter

## 1 Failure

In the cp bench (schematic), the preset buffer drives the filter from 0.5 V towards vmid when preset_en rises. At typical, c1top is still 12 mV short of its settled 1.237 V after 210 ns. At the slow corner it is 70 mV short of 1.170 V. The relock sequence allows 0.2 µs.

## 2 Cause

Not yet found. The buffer should slew at about 12 V/µs into 33 pF, so the 0.75 V step alone would take about 60 ns. The 10x output mirrors have large gates (up to 160 µm by 2 µm) that put poles close to the loop's unity-gain frequency, and these are the first suspect.

## 3 Fix

Open. The cp bench no longer runs the preset step, because the second pump and filter it needed made the deck about 40% slower (note on the switch drive, section 4). The figures above come from the earlier bench. The settled tap voltages were correct (0.896, 1.237 and 1.578 V at typical), and c1top and vctrl agree within 2 µV.
