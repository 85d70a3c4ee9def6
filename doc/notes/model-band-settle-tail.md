# Ring settling after a band change

## 1 Failure

The model let the ring settle linearly onto a new band over 20 ns. On transistors the band search's first change, from band 16 to band 8 at vmid, leaves the ring about 0.5% slow for hundreds of nanoseconds. A continuous transient at typical gave the frequency over each div4_clk period listed in the following table, against band 8 from its operating point (a copy of the model bench's ring with its buffer and clock followers, trap at 50 steps a 3.2 GHz cycle, 396 ns after the change, 187 CPU s, 2026-12-23, schematic, not kept).

| time after the change | offset |
|---|---|
| 1 ns | +65% |
| 6 ns | +10% |
| 16 ns | +0.92% |
| 40 ns | -0.52% |
| 60 ns | -0.61% |
| 200 ns | -0.33% |
| 396 ns | -0.12% |

## 2 Cause

Each bank bit's switch nodes are held through 100 kohm from its hold node. The bit that turns off (bit 4, 16 units) has its hold node charged towards vsw, 0.6 V, through a 0.5 µm PMOS with 0.6 V of gate drive, which conducts weakly. hold4 stood at 0.09 V 56 ns after the change and at 0.58 V after 396 ns. Until then the off switch's nodes swing below ground and the switch and its junctions still load the ring. The bit that turns on (bit 3) has its nodes discharged through 100 kohm too, so for the first few nanoseconds neither bit loads the ring fully and it runs fast.

## 3 Fix

The circuit is unchanged. The model bench measures the offset after the same change at every corner (Hoarlo real-number model, section 10), and the model follows it after every band change until ring_settle_s, the time from which it stays within 0.1%. That was 347 ns at typical, 602 ns at slow and 187 ns at fast (commit 6a31514, 2026-12-23). The logic waits 4 reference cycles after a band change before it counts, so the first fast stretch falls outside every count, while the slow tail reaches into the search's 32-cycle counts, where one count in mode 3 is 0.39%.
