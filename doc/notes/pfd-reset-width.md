# Phase detector reset pulse longer than planned

## 1 Failure

The first cut of hoarlo_pfd gave up and dn pulses of 567 ps at zero phase error (typical, schematic, scratch timing deck), against a reset delay planned at 200 to 300 ps.

## 2 Cause

The pulse width is the delay of the reset gates plus the reset-to-output delay of sg13g2_dfrbp_1. The reset gates (nand2, sg13g2_dlygate4sd1_1 and and3) took 312 ps, and the flip-flop adds 255 ps of its own, because RESET_B reaches Q through four internal stages. The gates alone already hold the outputs high for 418 ps, so a pulse of 200 to 300 ps cannot be reached with this flip-flop.

## 3 Fix

The delay cell was replaced by sg13g2_buf_1, which brings the reset gates to about 250 ps. The pulse is now 496 ps at typical, 694 ps at slow and 364 ps at fast (benches/pfd.sp, schematic). The cp bench now measures both the reset pulse of hoarlo_pfd (loaded by the pump's input gate) and the shortest pulse that the pump passes, at every corner (note on the switch drive). The reset pulse exceeds the shortest passed pulse by 276 ps at typical, 373 ps at slow and 147 ps at fast (cp bench, 2026-12-20, schematic), so the reset path is left as it is. If the pump ever needs more, the buffer can give way to sg13g2_dlygate4sd3_1 (about 0.8 ns at typical).
