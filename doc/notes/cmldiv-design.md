# CML divide-by-4 and level shifter

## 1 Design

The divide-by-4 is two hoarlo_cmldiv2 stages in series followed by hoarlo_lvlshift. The first stage is clocked by divp/divn of hoarlo_vcobuf, the second by the first stage's outputs, and hoarlo_lvlshift turns the second stage's CML output into div4_clk on vddd for hoarlo_div58.

Each hoarlo_cmldiv2 is a master-slave toggle flip-flop of npn13G2 devices with rsil loads to vdda. The slave outputs are the cell outputs, and they feed the master data inputs crossed over. Two emitter followers drop the incoming clock by one Vbe, so the clock pairs sit below the data pairs. The slave changes state on the rising edge of inp - inn.

The ports are listed in the following table.

| port | direction | level |
|---|---|---|
| inp, inn | input | CML, high at vdda |
| outp, outn | output | CML, high at vdda, 0.35 V swing |
| ib_div | input | 50 µA into a diode-connected npn13G2 |
| vdda, vss | supply | 2.5 V, ground |

## 2 Bias and swing

ib_div flows into a diode-connected npn13G2 with an rppd emitter resistor. The tail and follower current sources share its base and have rsil emitter resistors, so their currents scale as the rppd over the rsil, and the swing (current times rsil load) follows the rppd alone. The rsil sheet resistance moves from -21% (fast) to +42% (slow) with corner and temperature, which would take a fixed-current latch outside the 0.3 to 0.45 V swing of the CML convention. The cost is a stage current that moves with the rsil (0.75 mA at slow, 1.07 mA at typical, 1.35 mA at fast).

## 3 Sizing of the slave latch

The latch jitter model of *Jitter Analysis of Current-Mode Logic Frequency Dividers* (sections 4.3, 4.5 and 5.4) books output jitter only to slave-latch noise during the output transition. The transition lasts t_d = C_Q·V_SW / (2·I_0), and the output noise density grows with I_0, so the jitter power goes as C_Q / I_0². The master's noise is sampled while its outputs are settled and is left out.

The slave is therefore the smaller latch. It is built from Nx=1 devices only, its load resistors are no longer than the swing needs, and it runs at 0.33 mA against 0.38 mA in the master. Neither current is pushed. In a development run at slow that is not kept in the project, both CML stages still divided at 9 GHz input, where the level shifter had stopped following, and the budget of hoarlo/divjitter.py on benches/div_noise.sp at slow gives 49 fs for the divide-by-4 (56 fs after its kick check) against the 200 fs limit (schematic). The load on each slave output, measured by an AC run of the cell at the crossing point (typical, schematic), is listed in the following table.

| load | value |
|---|---|
| own load resistor end (rsil) | 3.6 fF |
| own data and hold collectors | 2.8 fF |
| own hold-pair base | 3.6 fF |
| master data-pair base | 3.6 fF |
| wire estimate | 5.0 fF |
| next stage clock follower, or hoarlo_lvlshift follower | 1.9 fF |
| total | 23.5 fF |

The individual entries are device capacitances at the operating point, and the total is the measured one, which includes Miller terms the entries leave out.

## 4 Level shifter

hoarlo_lvlshift shifts each CML input down by a follower and 0.45 V across an rppd, which a cap_cmim bypasses for the edges, to about 1 V. Two mirror-loaded NMOS comparators on vddd with swapped inputs give the clock and its complement. Each drives an inverter, and a weak cross-coupled inverter pair between the two inverter outputs sets every edge midway between a slow and a fast comparator edge, which holds the duty cycle near 50% at every corner. The bias current ib_lvl enters a diode-connected lv NMOS and is mirrored to the followers (50 µA each) and the comparator tails (100 µA each).

## 5 Node names for the noise bench

The slave outputs are the cell ports outp and outn. The internal nodes in the following table are kept stable for probing.

| node | meaning |
|---|---|
| slave_tail | slave tail |
| slave_data, slave_hold | emitters of the slave data and hold pairs |
| master_qp, master_qn | master outputs |
| master_tail | master tail |
| clkp, clkn | clock after the followers |

## 6 Results

The div4 bench (benches/div4.sp) drives hoarlo_vcobuf as the ring does, from a sine pair behind 360 Ω, the load of the last ring stage. The sine has the swing the ring has at its top band, 0.36 V peak to peak centred 0.37 V below vdda. That swing was measured at typical, slow and fast (band 0, vctrl at vdda - 0.5 V, schematic, 2026-12-20) in a development run of the ring, hoarlo_vcobuf and hoarlo_bias that is not kept in the project. The buffer's divider output clocks the chain, and its driver output carries a replica of the input followers of hoarlo_cmldrv (0.2 mA each), as in the vco bench. Every ib pin is fed from hoarlo_bias, div4_clk is loaded with the clock inputs of hoarlo_div58 (four sg13g2_dfrbp_1 and one sg13g2_lgcp_1), and the top level's wire estimates sit on every net between blocks.

Each point sets both masters with a current kick, settles for 6 input periods and then counts div4_clk over 24 input periods. A point passes when div4_clk shows exactly 6 rising edges and a mean period within 0.2% of 4 input periods. The inputs are 1.0, 2.0 and 3.2 GHz, followed by 0.8 (when above 3.26 GHz), 1.0, 1.125, 1.25, 1.4 and 1.6 times the corner's top band, and the sweep stops at the first point that fails. The top band is that of the vco bench of 2026-12-20 (4.509, 3.627 and 5.584 GHz at typical, slow and fast). The bench tells the corners apart by vdda and returns div4_ok = 0 and div4_top_ratio = 0 at any other supply. div4_ok is 1 when every point up to 1.25 times the top band passes. div4_top_ratio is the highest input of the unbroken sweep over the top band, so 1.6 means that every point passed. The bench runs with gear integration, for the reason given in *Timestep too small in the div4 bench*.

The results of the div4 bench (schematic, 2026-12-20) are listed in the following table. Currents, duty cycle and swing are taken at 3.2 GHz.

| figure | typical | slow | fast |
|---|---|---|---|
| div4_band_top_ghz | 4.509 | 3.627 | 5.584 |
| div4_fneed_ghz | 5.636 | 4.534 | 6.980 |
| div4_fmax_ghz | 7.214 | 5.803 | 8.934 |
| div4_top_ratio | 1.6 | 1.6 | 1.6 |
| div4_ok | 1 | 1 | 1 |
| buf_idd_ma | 2.431 | 2.173 | 2.728 |
| div1_idd_ma | 1.071 | 0.748 | 1.350 |
| div2_idd_ma | 1.072 | 0.748 | 1.351 |
| lvl_idda_ma | 0.106 | 0.094 | 0.120 |
| lvl_iddd_ma | 0.313 | 0.277 | 0.377 |
| div4_duty_pct | 52.0 | 52.3 | 52.4 |
| div4_duty_min_pct | 50.7 | 50.7 | 50.8 |
| div4_duty_max_pct | 54.9 | 54.7 | 58.1 |
| div1_swing_v | 0.366 | 0.353 | 0.365 |
| div2_swing_v | 0.358 | 0.357 | 0.354 |

The highest duty cycle is that of the highest point. The chain divides up to the end of the sweep at every corner, so the limit of the divider with the buffer in front is above 1.6 times the top band and was not found.
