# Ring start after vco_en in the model

## 1 Failure

With the ring's measured start in the model, the model bench's cold start into mode 0 at typical found no lock within 6000 reference cycles (`signoff sim signoff/hoarlo.toml model --corner typical -j 1` through make logic-params, commit 6a31514, 2026-12-23, model fitted to the schematic). The band search kept band 15 and the refine band 16, while the ring reaches 2.0 GHz at vmid in band 19, so the acquisition ran out and the calibration ended in its failed state (status 00d0). Modes 1 to 3 locked one band slower than in the same bench's run without the start rows (bands 14, 9 and 6 against 13, 8 and 5), with vctrl at 1.42 to 1.54 V against 1.14 to 1.26 V and pump codes 22, 18 and 16 against 18, 15 and 13.

At fast the model's cold starts into modes 0 and 1 ended with vctrl at 6.33 and 14.13 V, which the model's filter allows because it has no rail, so those modes do not lock either. At slow every mode locked (16.43 to 17.21 µs), but the bandwidth after trim rose to 2.71 to 3.10 MHz, at the edge of the 3.1 MHz limit, against 2.31 to 2.53 MHz in the clean-clone CI run of commit 98903b3 (Hoarlo, section 2).

## 2 Cause

The ring's frequency in band 8 at vmid, against its operating point, runs as listed in the following table after vco_en rises (model bench at each corner, typical on commit 6a31514 and slow and fast on df5f74a with the same circuits and benches, the hold and window decks, Hoarlo real-number model, section 10).

| time after vco_en | typical | slow | fast |
|---|---|---|---|
| 0.5 µs | -22.0% | not oscillating | -11.2% |
| 1 µs | -2.05% | -6.74% | +2.74% |
| 2 µs | +4.13% | +1.06% | +8.05% |
| 5 µs | +1.37% | +2.08% | +0.54% |
| 10 µs | +0.02% | +0.05% | +0.00% |

The tail gate's filter and the varactor tap chain start with vco_en (open item vco_tap_start). At typical, 0.5 µs after vco_en the tail gate stood at 0.76 V against 0.93 V and every tap within 40 mV of ground, the taps were still 1.0 to 1.5 V low at 2 µs and 83 to 120 mV low at 5 µs, and within 2 mV from 10 µs on. At slow the kick of a window at 0.5 µs died away from 33 mV to 0.02 mV in 8 ns.

The band search's first count runs from about 0.55 to 0.91 µs after vco_en. In mode 0 at typical it finds band 16 slower than the target, because the ring runs 10 to 20% slow then, and drops the top bit although the mode needs band 19. The Kvco counts from about 3.7 to 14.3 µs see an offset that falls from about +4% to nothing, which shortens Δcount and raises the trim code.

The offsets are measured in band 8 and followed in every band. A check at typical in band 24 gave -20.5, -3.0, +2.2 and +0.8% at 0.5, 1, 2 and 5 µs (hold and window decks, typical, 2026-12-23, schematic, not kept). The early part barely changes with the band, and the later part, which the taps make, shrinks about as the band's frequency, so the slow bands' offsets are overstated after 1 µs. With the band-24 offsets in place of band 8's the cold start into mode 0 at typical still failed in the same way.

## 3 Fix

No circuit is changed here, and the fix (taps fed from a bias that vco_en does not cut, or a wait in the logic) stands in the open items. In the trial of section 4 the model took the offsets as its start rows, so the model bench failed while any cold start failed and printed the model's cold and relock runs without the start rows as comments beside the failure, and the logic bench's parameter files kept the start rows as comments, because tb_hoarlo's count check then waits for a count that the failed state never makes and the bench stops on its cycle limit with no case reported. That trial is reverted, and this version's model and logic bench start the ring at its operating point.

## 4 Trial not taken

The measured timing went into the model in commits d2d0458 to 214f7b4 and was then reverted, so this version's model still takes the planning values of the preset, the ready delay and the band settling. With the ring's measured start in the model, the model bench found no lock for the cold start into mode 0 at typical (calibrated onto band 16 in place of 19), modes 0 and 1 at fast locked with vctrl outside its window, and at slow the bandwidth after trim rose to 2.71 to 3.10 MHz against the 3.1 MHz limit (signoff sim model at each corner, 2026-12-23, commit 214f7b4, model fitted to the schematic). The logic bench on the slow fit failed its two 6% drift cases (stale_codes and reenable_stale), because at slow band 0 lies only 2.8% above 3.2 GHz. The cause is the oscillator's tap chain, which starts with the ring (open item vco_tap_start), and the model's rows wait for its mend.

## 5 Cold start and relock on the circuit

The cold_start and relock rows are not met on the circuit with the ring's own start. The measurements below come from a run outside the project's benches, which is not kept in the repository and was not repeated here (2026-12-23, model fitted to the schematic). It ran hoarlo_ctrl in Icarus around a real-number model fitted at each corner to the transistor blocks: the ring's frequency in all 32 bands over vctrl 0.5 to 2.0 V with hoarlo_bias, hoarlo_vcobuf, the first hoarlo_cmldiv2 and hoarlo_cmldrv with 40 fF a side as loads, the pump current of every code with its compliance, the preset taps and their settling, the ready delay and the filter with the vctrl load. The ring's frequency after vco_en came from short ring runs restarted from the slow bias nodes (tail gate, tap mirror and taps) of a transistor run, in a band near mode 2 at 1.25 V: 22% slow at typical and 11% slow at fast 0.5 µs after vco_en, not yet oscillating at slow 0.3 µs after it, and a few percent off until about 8 µs, as in section 2. Each mode was started cold from reset with the 100 MHz reference running.

| corner | cold start with the ring's own start |
|---|---|
| typical | mode 1 no lock within 60 µs; modes 0 and 2 locked at vctrl 2.15 and 2.04 V, outside 0.5 to 2.0 V; mode 0 raised loss of lock during the start |
| slow | mode 3 no lock within 25 µs; mode 0 locked only at 25.0 µs, at 2.25 V, and did not hold 200 ± 1 fb_clk edges over the next 2 µs |
| fast | modes 0 and 1 locked at 2.25 and 2.16 V |

With the ring started at its operating point the same runs locked in 16.3 to 17.2 µs inside the window. The band search lands 1 to 3 codes off and the gain count gives a pump code up to 30% high, because the calibration counts a ring whose taps are still moving; the band check of a later start from stored codes then rejects them. After a cold start into mode 0 and a calibration of modes 1 to 3, the relock from mode 3 into mode 0 recalibrated and took 16.66 µs at typical and fast and 17.44 µs at slow, against 4 µs; the other relocks took 1.34 to 2.51 µs. The model bench and the logic bench both start the ring at its operating point, so neither shows the miss. The fix is the one of section 3.
