# Loss of reference outside lock

## 1 Failure

With the reference stopped 0.3 µs into the bias wait, lor never rose, and the sequencer waited in the bias state with lock and lor both low. With the reference stopped in an acquisition, vctrl ran from 1.086 V to -9.0 V over a 5 µs outage (logic bench, cases lor_bias_wait and lor_acquisition, on the logic of commit 53c22d1, Icarus with the typical parameters, 2026-12-23).

## 2 Cause

The watch counts fb_clk edges, and the ring was enabled by the sequencer only after the bias wait. The sequencer runs on ref_clk, so with the reference gone it never left the bias wait and the ring never started. In acquisition the guard was disabled, so after the last reference edge dn stayed set and the pump pulled vctrl down for the whole outage.

## 3 Fix

vco_en and preset_en are now the registered enables gated by ready itself. The ring and the 1.25 V preset start as soon as the bias is ready, whatever ref_clk does, so fb_clk runs and the watch flags the lost reference 33 fb_clk edges after ready while the preset holds vctrl (1.250 to 1.304 V over the outage). Nothing can flag a reference lost before ready, because no other clock runs then. guard_en is now set in acquisition as well as in lock, and the filter moved by -19.4 mV in the acquisition case, one pump pulse (commit 8341728). Both cases relock on their stored codes once the reference returns, with the sticky lor bit set.

The outage cases count fb_clk edges in a monitor and wait on the bench clock. On the logic before the fix fb_clk never ran in the bias wait, and a wait on its edges never ended.
