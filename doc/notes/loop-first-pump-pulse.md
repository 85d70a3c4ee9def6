# First pump pulse of the short run

## 1 Failure

The first loop bench run with the lead-in (bench loop, typical, 2026-12-22, schematic) failed its drift check. The ring moved by +0.369 MHz between the last two 10 ns windows before the step, against a limit of 0.2 MHz, while it had run steady to within the 2 ns windows' resolution for the 20 ns before.

## 2 Cause

The last window before the step holds the detector's first compared edges, one reference period before the step. The run was aligned to 0.55 ps, and the pump pulse of those edges still raised vctrl from 1.35395 V to 1.35548 V, which is about 4.2 fC on C2 and moved the ring by about +0.8 MHz. In lock the settling run's static phase of -9.3 ps stands for a net charge of only about 0.54 fC a cycle, so the first pulse after the enable carries several times that. Its cause inside the detector and pump was not traced. It is the loop's own action and not the ring's start drift, and it is part of the response that the model and the settling aid are compared with.

## 3 Fix

The drift windows end at the first compared edges. The run is aligned to the first fb_clk edge at least 20.5 ns after its start so that both windows fit, and the lock probe from the saved state runs for 32 ns so that it holds that edge. Over the windows before the first edges, the same run gives +0.023 MHz.
