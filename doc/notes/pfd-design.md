# Phase detector

## 1 Design

hoarlo_pfd is a tristate phase-frequency detector of kit standard cells on vddd. Two sg13g2_dfrbp_1 flip-flops with D tied high are clocked by ref_clk (up) and fb_clk (dn). When both outputs are high, a nand2, a buf_1 and an and3_2 clear both flip-flops. These gates take about 250 ps at typical, and the flip-flop adds 255 ps from RESET_B to Q, so at zero phase error up and dn are pulses of about 0.5 ns. The outputs reach the pump through sg13g2_buf_2 cells, which keep the pump inputs and their wire out of the reset loop. pfd_en low holds both flip-flops, the lock-window flip-flop and the guard in reset.

The ports are listed in the following table.

| port | direction | meaning |
|---|---|---|
| ref_clk, fb_clk | input | reference and divided clock, rising edges compared |
| pfd_en | input | low holds up = dn = 0 and clears pfd_wide and the guard |
| guard_en | input | high arms the missing-reference guard |
| up, dn | output | pump controls, vddd level |
| pfd_wide | output | high when the last phase error exceeded the lock window |
| vddd, vss | supply | 1.2 V, ground |

## 2 Lock window

The OR of both outputs, delayed by sg13g2_dlygate4sd3_1 and sg13g2_buf_1 (about 0.47 ns at typical), is sampled by a third flip-flop when both outputs are high, that is when the later edge arrives. pfd_wide therefore follows the net phase error of the last cycle and not the reset width, and it is refreshed in every cycle in which both edges occur. While the guard holds the detector, pfd_wide keeps its last value.

## 3 Missing-reference guard

With guard_en high, a fourth flip-flop clocked by fb_clk samples dn. An fb_clk edge that finds dn still high sets it, and it then holds itself and keeps both detector flip-flops in reset, so the pump sees up = dn = 0. A pulse of about 0.2 ns made from every rising ref_clk edge (sg13g2_dlygate4sd2_1 and nand2b) clears it. The first reference edge after a gap is spent on clearing the guard and does not set up. guard_en or pfd_en low also clears the guard.

## 4 Results

The pfd bench (benches/pfd.sp) drives both clocks from sources behind 200 Ω through two kit inverters and loads up and dn with the sg13g2_and2_1 input at the front of each pump level shifter. One run of 28 reference cycles at 100 MHz gives a different fb_clk delay in every cycle. The schematic results are listed in the following table.

| figure | typical | slow | fast | meaning |
|---|---|---|---|---|
| reset_pulse_ps | 496 | 694 | 364 | up and dn width at zero phase error |
| deadzone_ps | 0.45 | 0.5 | 0.5 | smallest tested error with a gain of 0.7 to 1.3 |
| pfd_wide_ok | 1 | 1 | 1 | low after 0.2 ns, high after 1 ns, both signs |
| pfd_ivddd_ua | 45.9 | 42.6 | 50.1 | vddd current at 100 MHz, zero error |

The gain between errors of +e and -e is 1.00 to 1.23 at typical from 200 ps down to 0.5 ps, so no dead zone is seen down to the resolution of the bench. The net pulse carries an offset of about 4 ps near zero error, which the loop takes up as a static phase.

The guard bench (benches/guard.sp) runs the detector, hoarlo_cp at code 25, hoarlo_lpf, hoarlo_bias and a replica of the oscillator varactors on vctrl, in lock at 100 MHz with guard_en high, and stops the reference for 2 µs. A zero-volt source between pump and filter serves as the ammeter. The schematic results at typical are listed in the following table, for the pump with the current-mode drive and for the pump with the CMOS switch drive (guard bench, typical, 2026-12-20, 910 CPU s).

| figure | current-mode drive | CMOS switch drive | meaning |
|---|---|---|---|
| guard_tristate_ns | 11.6 | 11.6 | first fb_clk edge without a reference to pump current below 1 µA |
| guard_vctrl_step_mv | 332 | 321 | largest excursion of vctrl from its locked value |
| guard_vctrl_settled_mv | -54 | -30.9 | vctrl when the reference returns, against its locked value |
| guard_release_ok | 1 | 1 | up pulses again after the reference returns |

The excursion is the charge of one full reference period landing on C2 before it spreads to C1. Without the guard, dn would stay on until vctrl left the window.

## 5 Reference spur

The spur bench (python3 -m hoarlo.bench.spur) finds the band nearest 3.2 GHz at vmid, the lock point and Kvco from runs of the transistor oscillator loaded by hoarlo_vcobuf, hoarlo_cmldiv2 and hoarlo_cmldrv. It then runs the detector, pump and filter at that point with real clock edges and the pump code that the trim would pick, moves fb_clk until the charge-weighted drift of the filter is small, and takes the spur from the ripple of vctrl at 100 MHz after removing the drift (hoarlo/spur.py). The schematic results are listed in the following table.

| figure | typical | slow | fast |
|---|---|---|---|
| spur_dbc | -57.8 | -69.2 | not measured |
| kvco_mhz_v | 512.5 | 576.3 | 448.8 |
| vlock_v | 1.320 | 1.130 | 1.327 |
| icp_code | 14 | 12 | 16 |
| static_phase_ps | -215 | -186 | |
| drift_uv_cycle | -1.3 | -15.5 | |
| run time | 208 s | 206 s | |

At typical the fourth phase run met the stopping rule. At slow it did not, and the ripple was taken to zero drift from the last run and the first, so that figure is good to a few dB. At fast the operating point of the pump did not converge (gmin and source stepping failed), so the bench stopped with an error after its oscillator runs. The spur limit of the specification (-35 dBc, stretch -40 dBc) is met at typical and slow.

## 6 Open points

The pump's level shifters pass up pulses from 320 ps at typical, and their slow-corner figure is not known yet. The reset delay must put the pulse above that figure at the slow corner, so it is to be checked again once the pump is final. The pump also stretches up pulses by more than dn pulses, which the loop takes up as the static phase in section 5. That phase is close to the lock window.
