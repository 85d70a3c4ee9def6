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

## 4 Trial not taken

The measured timing went into the model in commits d2d0458 to 214f7b4 and was then reverted, so this version's model still takes the planning values of the preset, the ready delay and the band settling. With the ring's measured start in the model, the model bench found no lock for the cold start into mode 0 at typical (calibrated onto band 16 in place of 19), modes 0 and 1 at fast locked with vctrl outside its window, and at slow the bandwidth after trim rose to 2.71 to 3.10 MHz against the 3.1 MHz limit (signoff sim model at each corner, 2026-12-23, commit 214f7b4, model fitted to the schematic). The logic bench on the slow fit failed its two 6% drift cases (stale_codes and reenable_stale), because at slow band 0 lies only 2.8% above 3.2 GHz. The cause is the oscillator's tap chain, which starts with the ring (open item vco_tap_start), and the model's rows wait for its mend.
