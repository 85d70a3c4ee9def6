# Hoarlo control logic (hoarlo_ctrl)

## 1 Design

hoarlo_ctrl is the synthesisable SystemVerilog logic of the PLL (rtl/). It starts the analog blocks once the bias is ready, finds the oscillator band for the selected mode, measures the oscillator gain and trims the pump current from it, and then watches lock, loss of lock and loss of reference. The host reaches it through a 16-bit register port on ref_clk.

The logic runs on ref_clk. Two other clocks reach it. fb_clk clocks the loss-of-reference watch, and the top bit of the gated prescaler in hoarlo_div58 (at most f/64) clocks a 12-bit extension counter. The four prescaler bits are read only after the counting window has been shut for three reference periods, so they need no synchroniser. ready and the loss-of-reference flag pass through two-flop synchronisers. pfd_wide is sampled first on the falling edge of ref_clk, because in lock it changes just after the rising edge. Every flop has an asynchronous reset.

The blocks of the logic are listed in the following table.

| module | function |
|---|---|
| hoarlo_ctrl | sequencer, registers, stored codes and output drive |
| hoarlo_freqcount | counting window on cnt_en and cnt_clr, count capture |
| hoarlo_lockdet | lock window check and loss-of-lock history |
| hoarlo_refwatch | loss-of-reference count in the fb_clk domain |
| hoarlo_divider | sequential divider of the pump trim |
| hoarlo_sync | two-flop synchroniser |

## 2 Ports

The ports are listed in the following table.

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | received reference, 100 MHz |
| rst_n | in | 1 | asynchronous reset, low active |
| reg_write, reg_addr, reg_wdata | in | 1, 4, 16 | register write, sampled on ref_clk |
| reg_rdata | out | 16 | read data of reg_addr, combinational |
| ready | in | 1 | bias running and vdda above 2.2 V |
| pfd_wide | in | 1 | last phase error outside the lock window |
| fb_clk | in | 1 | divider output |
| cnt_q | in | 4 | gated prescaler bits |
| pll_en | out | 1 | bias enable |
| vco_en, drv_en | out | 1 | ring and output driver enables |
| band | out | 5 | ring band code, band 0 the fastest |
| icp | out | 6 | pump current code, 4 µA a step |
| mod | out | 2 | feedback modulus M = 5 + mod |
| pfd_en, cp_en, guard_en | out | 1 | detector, pump and missing-reference guard enables |
| preset_en, psel | out | 1, 2 | preset drive and tap (01 0.90 V, 10 1.60 V, 00 and 11 1.25 V) |
| cnt_en, cnt_clr | out | 1 | prescaler gate and clear |
| lock, lor | out | 1 | lock and loss-of-reference pins |

## 3 States

Each state drives the outputs as listed in the following table. The status register shows the code in its state field.

| state | status code | enabled | leaves on |
|---|---|---|---|
| off | 0 | nothing | enable written 1 |
| bias | 1 | pll_en, then ring and preset at 1.25 V from ready | ready |
| reload | 2 | ring, driver, preset at 1.25 V | 22 cycles, to the band check with valid codes, else to calibration |
| band check | 2 | ring, driver, preset at 1.25 V, counter | count within tolerance to acquisition, else to calibration |
| calibration (preset, search, refine, Kvco, trim) | 3 | ring, driver, preset, counter | trim in 1 to 63, else failed |
| acquisition | 4 | detector, pump, guard | lock, or the time-out of 1000 cycles |
| locked | 5 | detector, pump, guard | loss of lock |
| failed | 6 | ring, driver, preset at 1.25 V | cal_start |
| reference lost | 7 | ring, driver, preset at 1.25 V | reference back, then reload |

From every state but off, enable written 0 returns to off. ready falling returns to bias, and the synchronised loss-of-reference flag moves to reference lost. A new mode written in any running state starts a reload at once, and cal_start written in acquisition, lock or the failed state starts a calibration. Every such exit ends the count in progress. The modulus output changes two cycles into a reload, while the detector and the lock detector are held, because the divide-by-5 to 8 would otherwise see a modulus change inside its setup window.

vco_en and preset_en are the sequencer's registered enables gated by ready itself, not by its synchronised copy. Both rise with ready in the bias wait, a few reference cycles before the sequencer sees ready, and both fall with ready in every state. The sequencer stops with ref_clk, so this is what lets the ring, and with it fb_clk and the loss-of-reference watch, start without the reference (section 5).

## 4 Calibration

The preset holds vctrl and the top plate of C1 at 1.25 V for 30 cycles. A binary search over the five band bits follows, from the top bit down. Each step waits 4 cycles for the ring, then counts div4_clk for 32 reference cycles, and keeps the trial bit while the count is at least the target 32·M. The band found and its neighbour across the target are then counted for 64 cycles each, and the nearer one is kept. Band 0 below the target or band 31 above it ends the calibration in the failed state.

The preset then moves to 0.90 V and to 1.60 V, 30 cycles each before a count of 500 cycles. The difference Δcount of the two counts is stored in register 4, and the pump code is

    icp = round(Ktrim · M / Δcount),   Ktrim = 700 at reset

Δcount is 500 cycles times 0.7 V times Kvco / 4. At 781 the code would hold Icp · Kvco / N at the design value of 100 µA times 250 MHz/V over 28. The reset value is 700, because the local gain at the lock point lies above the secant that Δcount measures (1.12 times at slow). With it the bandwidth after trim lies between 2.31 and 2.68 MHz over every mode and corner on the present filter (bench model, 2026-12-22, model fitted to the schematic, note Phase-margin headroom of the loop filter). A Δcount of zero or less, or one that needs a code above 63 (the floor of the count difference, Ktrim · M / 63.5), ends in the failed state with cal_fail set and the pump off. After 22 more cycles at 1.25 V acquisition starts on the new code.

The codes are stored with their valid bit, and cal_done is set, only when that acquisition locks. A calibration clears the valid bit of its mode as it begins, so one that fails, times out or is cut short by a mode change leaves the mode without codes. An acquisition after a calibration that runs out its 1000 cycles sets cal_fail and leaves cal_done and the valid bit clear.

The following table gives the steps of a cold start into mode 2. The times are those of the logic bench's run with the typical parameters (Icarus, real-number model, benches/logic/typical.params, computed from closed forms and the block benches' figures, case cold_start_mode2, state times printed with +trace, commit 8341728, 2026-12-23), and the budget column is the plan's.

| step | length | model run | budget |
|---|---|---|---|
| bias wait | ready delay, 1 µs in the model | 1.03 µs | 1.0 µs |
| reload and preset | 22 + 30 cycles | 0.54 µs | |
| band search | 5 counts of about 43 cycles | 2.15 µs | 3.6 µs with refine |
| refine | 2 counts of about 75 cycles | 1.50 µs | |
| Kvco counts | 2 counts of about 537 cycles | 10.74 µs | 10.4 µs |
| trim | 22 cycles | 0.23 µs | |
| acquisition to lock | | 0.78 µs | 2.5 µs |
| total | | 16.98 µs | 17.8 µs |

**Start from stored codes.** The valid bits outlast a disable and a lost reference, and the sequencer starts from the stored codes after a reload whenever the mode's valid bit is set. This covers a mode change, a return of the reference and an enable written after a disable. The stored band can have drifted meanwhile, most of all while the PLL was off. A band that no longer reaches the target would only be caught by the acquisition time-out, 10 µs later. On the logic without the check a re-enable after a drift of 6% locked 27.38 µs after the enable write, against the cold start's 25 µs (logic bench, case reenable_stale, on the logic of commit 53c22d1).

Every start from stored codes therefore counts the stored band at 1.25 V over 64 reference cycles, right after the reload's 22 cycles at the preset. A count within the mode's tolerance of 64·M goes on to acquisition. Any other count clears the mode's valid bit and starts a calibration at once. The check was chosen over clearing the valid bits on a disable because it catches a stale band on every start from stored codes, and it keeps the short restart of a PLL that was off only briefly. It adds 0.71 µs to each relock.

The band step in percent grows in proportion to the frequency, because each band adds a fixed unit of load to the ring. The tolerance therefore grows with M, 0.625% of the count for each unit of M, which is about one band step. A freshly calibrated band lies within half a step of the target at vmid when the ring starts at its operating point; with its own start after vco_en it can lie more than a step off (vco_tap_start). The ring's tuning range over 0.5 to 2.0 V reaches about 1.3 steps either side. The tolerance of each mode is listed in the following table against the band steps and tuning ranges of the typical parameter set, at the bands that its cold starts choose.

| mode | M | check target (counts) | tolerance (counts) | tolerance (%) | band | band step at vmid (%) | tuning range from vmid (%) |
|---|---|---|---|---|---|---|---|
| 0 | 5 | 320 | 10 | 3.1 | 21 | 2.51 | -3.36 to +3.60 |
| 1 | 6 | 384 | 14 | 3.6 | 14 | 3.04 | -4.05 to +4.40 |
| 2 | 7 | 448 | 20 | 4.5 | 9 | 3.59 | -4.74 to +5.24 |
| 3 | 8 | 512 | 26 | 5.1 | 6 | 4.02 | -5.28 to +5.91 |

At slow the oscillator's highest edge lies about a fifth lower than at typical (Hoarlo, section 2). Scaled by that, the band steps are about a quarter larger, about 3.1% in mode 0 and 5.0% in mode 3, and half a step is 1.6% and 2.5%. A calibrated band then still passes with more than 1% to spare for drift. The gate's one count is 0.3% of the check count or less.

## 5 Lock, loss of lock and loss of reference

During acquisition and lock the counter counts div4_clk over 32 reference cycles, back to back. Lock is declared when a window counts 32·M within one count either way and pfd_wide stayed low throughout it. The one count of tolerance is needed because the prescaler gate opens and closes with unequal delays, which adds or drops one div4_clk edge depending on the gate phase. Loss of lock is 4 wide cycles in the last 8. It sets the sticky lol bit and returns to acquisition, or to calibration when recal_on_lol is set. An acquisition that runs out its 1000 cycles on stored codes calibrates once. If it runs out again after that calibration, cal_fail is set.

The loss-of-reference watch counts fb_clk edges with no reference edge between them. After 32 or 33 edges it raises lost, which clears the lock pin and sets the lor pin asynchronously, because ref_clk has stopped. lost stays high until the reference domain has seen it, so the sticky lor bit is always set once the reference returns. The sequencer then passes through reference lost and a reload, and relocks from the stored codes after their band check (section 4).

The watch needs fb_clk, and the clocks that run in each state are listed in the following table.

| state | ref_clk domain | ring and fb_clk | loss-of-reference watch |
|---|---|---|---|
| off | register port | off | stopped |
| bias, ready low | sequencer waits | off, no bias | stopped |
| bias, ready high | sequencer waits | on, preset at 1.25 V | counts |
| every other state | sequencer | on | counts |

A reference lost while ready is still low cannot be seen, because no clock but the reference runs then. It is flagged 32 or 33 fb_clk edges after ready rises, about 0.33 µs in the model. The sequencer waits in the bias state meanwhile, with the pump off and the preset holding vctrl at 1.25 V.

The guard is enabled in acquisition and in lock. It stops the pump at the first fb_clk edge that finds dn still set, so a reference lost in either state moves the filter's charge by at most one pump pulse of one fb_clk period, and vctrl stays where it was for the whole outage.

A ready that falls while the PLL is enabled clears every valid bit and restarts from the bias wait. ready also falls after the host writes enable 0, and that keeps the codes, because the band check catches any that went stale while the PLL was off.

The following table gives the figures of the loss and relock cases. They come from the model runs named, in Icarus with the typical parameters, on commit 8341728 (2026-12-23). The relock and cold start figures come from `iverilog -g2012 -I model -s tb_model_run` on rtl/*.sv, model/hoarlo_*.sv and model/tb_model_run.sv, run with `vvp -n ... +params=benches/logic/typical.params +run=relock` or `+run=cold`.

| figure | model run | value |
|---|---|---|
| relock after a mode change, 12 ordered pairs | tb_model_run, run relock | 1.73 to 2.51 µs; ring started at its operating point; failing with the ring's own start (vco_tap_start) |
| cold start, modes 0 to 3 | tb_model_run, run cold | 16.59 to 17.76 µs; ring started at its operating point; failing with the ring's own start (vco_tap_start) |
| re-enable on good stored codes, mode 3 | logic bench, reenable_stored | 3.15 µs |
| re-enable after the ring was scaled by 0.94, mode 3 | logic bench, reenable_stale | 17.69 µs, one calibration |
| lor after the last reference edge, in lock | logic bench, loss_of_reference and loss_of_reference_count | 321.8 ns, 33 fb_clk edges |
| filter charge moved during the loss of reference in lock | logic bench, loss_of_reference | -16.9 mV, against Icp · Tref / Ctot = 16.4 mV at code 13 and a limit of 1.1 times that |
| lor with the reference lost in the bias wait | logic bench, lor_bias_wait | 33 fb_clk edges after ready, vctrl 1.250 to 1.304 V over 5 µs |
| lor with the reference lost in acquisition | logic bench, lor_acquisition | 325.8 ns, 33 fb_clk edges, vctrl 0.858 to 1.160 V over 5 µs, filter moved -19.4 mV |
| relock after the reference returned | logic bench, lor_bias_wait and lor_acquisition | 2.18 and 1.79 µs, no calibration |

## 6 Registers

The registers are 16 bits wide and written on ref_clk. Reads are combinational from reg_addr, and unused bits and addresses read 0. They are listed in the following table.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | enable[0], mode[2:1], cal_start[3], recal_on_lol[4] | 0 | read and write; cal_start reads 1 until its calibration begins |
| 1 | status | lock[0], lol[1], lor[2], cal_done[3], cal_fail[4], state[7:5] | 0 | lol and lor are sticky and cleared by writing 1; lor also reads the live flag; cal_done is set at the lock that follows a calibration |
| 2 | band | band[4:0], override[7] | 0 | read and write; with override set the ring takes band[4:0] |
| 3 | icp | icp[5:0], override[7] | 0 | read and write; with override set the pump takes icp[5:0] |
| 4 | kvco | Δcount of the last Kvco step | 0 | read only |
| 5 | count | last count of any window | 0 | read only |
| 6 | ktrim | trim constant | 700 | read and write |
| 8 to 11 | code of mode 0 to 3 | band[4:0], icp[13:8], valid[15] | 0 | read and write; valid cleared when a calibration of the mode begins and, for every mode, when ready falls while enabled; codes stored with valid set at the lock that follows a calibration |

With the band override set, a calibration skips the search and measures Kvco on the override band.

## 7 Verification

The logic bench (benches/logic/tb_hoarlo.sv) closes the logic's loops around the real-number model with the typical parameters and runs 48 cases. They cover a cold start into each mode, the 12 ordered mode changes from stored codes, register writes and reads, the band and pump overrides, the lock count over 8 gate phases with gate delays of 0.3 and 1.1 ns, the lock window's edges, loss and return of the reference in lock, in acquisition and in the bias wait, loss of lock with and without recal_on_lol, a calibration cut short by a mode change, a stored band 3.5% off that must still relock on its codes, stale codes after a 6% frequency drift on a mode change and on a re-enable, a time-out after a fresh calibration, calibrations that cannot succeed (no band reaches the target, and Δcount below the floor at a tenth of the gain), a late ready, a ready that falls while locked, and the modulus changing only while the detector is held.

The bench counts every edge of the model's gated prescaler clock in each counting window on its own, apart from the logic's counter, and logs each window's length, band and tap from the pins. After each calibration that locks it works the calibration out again from those counts: the trial band of each search step and the bit kept, the nearer band of the refine, Δcount of the two taps and round(Ktrim · M / Δcount) with the Ktrim that it wrote. Each result must agree with the kvco register, the mode's code register and its valid bit, the band at the ring and the code at the pump. The status register must agree with the lock and lor pins and the state, and the count register with the last window's own count. One recalibration runs with Ktrim at 780, so that the code follows the register. The lock window cases move one end of the gate by one or two div4_clk periods in mode 3, half a period off the edges, so that every locked window counts exactly 32·M plus or minus 1 or 2. One off must lock and two off must not, in each direction.

The reference outage cases stop the reference for 5 µs, in the bias wait 0.3 µs after the enable write and in an acquisition from stored codes. Each checks that lor rises within 36 fb_clk edges, that lock stays low, that vctrl stays between 0.5 V and vdda - 0.5 V, and, once the reference returns, that the loop relocks on its codes with the lor pin and the sticky bit still set. In acquisition the filter may move by at most 1.1 times one pump pulse of one fb_clk period.

The bench prints its count of cases and of checks. The reader (hoarlo/bench/logic.py) holds the list of the bench's cases, and fails the run when a case is missing, unknown or reported twice, or when the bench's count disagrees. The reset test (benches/logic/tb_reset.sv) starts with every input and both clocks unknown. From the point where the inputs are defined, still in reset, it counts the output bits that are X or Z at any clock edge, through a start-up with a late ready and a read of every register address.

The following table gives the results of `signoff sim signoff/hoarlo.toml logic --corner typical -j 1` on commit 8341728 (2026-12-23, Icarus 13.0, model).

| figure | value | limit |
|---|---|---|
| logic.failures | 0 | 0 |
| logic.unknown_outputs | 0 | 0 |
| cases, checks | 48, 580 | |
| CPU time of compilation and both benches in Icarus | 11.2 s | |

With the lock detector made to demand the exact target count (tests/faults/logic_lock_exact.patch), the bench reports 13 failures, 6 of them in the gate phase sweep and 4 in the lock window cases (make logic-check on a patched copy of commit 8341728, 2026-12-23).

`make synth` maps hoarlo_ctrl to the generic cells of Yosys and fails on any latch or flop without an asynchronous reset. It gives 2426 cells, 371 of them flops, and no latch.
