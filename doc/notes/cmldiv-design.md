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

The slave is therefore the faster latch with the lighter load. Its devices are Nx=1, the smallest npn13G2 of the kit, and it runs 0.42 mA against the master's 0.38 mA, so its load resistors (60 µm of rsil) are the shortest in the cell for the 0.35 V swing. The master's data pair is a load on the slave, so it is kept at Nx=1 as well. The tails are not raised further at slow, where the slave runs 0.28 mA (I0 of the noise bench), because the chain with the buffer in front divides exactly at every input up to the 7.5 GHz end of the sweep there (section 6). That is 1.47 times the 5.1 GHz that div4_toggle asks at slow. In the first version the level shifter, not a latch, set the limit at slow (note *div4_top at the slow corner*). The loads on each slave output are listed in the following table, with the slave transparent at the crossing. The entries for the devices are the capacitances of the AC run of the cell at typical made for the first version of the cell (23.5 fF in all, with Miller terms that the entries leave out), and the resistor entry is scaled to its new length.

| load | value |
|---|---|
| own load resistor end (rsil, 60 µm) | 2.9 fF |
| own data and hold collectors | 2.8 fF |
| own hold-pair base | 3.6 fF |
| master data-pair base | 3.6 fF |
| wire estimate inside the cell | 5.0 fF |
| next stage clock follower, or hoarlo_lvlshift follower | 1.9 fF |
| top-level wire to the next stage (cwd2p, cwd4p) | 8.0 fF |

The noise bench fits the whole load as C_Q at the settled state, with the wire and hoarlo_lvlshift on the outputs (doc/divider_jitter.md, section 7).

## 4 Level shifter

hoarlo_lvlshift shifts each CML input down by a follower and 0.45 V across an rppd, which a cap_cmim bypasses for the edges, to about 1 V. Two mirror-loaded NMOS comparators on vddd with swapped inputs give the clock and its complement. Each drives an inverter, and a weak cross-coupled inverter pair between the two inverter outputs sets every edge midway between a slow and a fast comparator edge, which holds the duty cycle near 50% at every corner. The pair (0.3/0.6 µm) is well under half the width of the inverters (0.8/2.4 µm), because at 0.6/1.2 µm it held both nodes part-way at slow with a 7 GHz input (note *div4_top at the slow corner*). The bias current ib_lvl enters a diode-connected lv NMOS and is mirrored to the followers (150 µA each) and the comparator tails (100 µA each). The followers ran 50 µA in the first version, which made the divider stage in front over three times as sensitive to charge on its outputs (note *Level shifter as the load of the divider noise bench*).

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

Each point sets both masters with a current kick and settles for 6.3 input periods. The count of rising edges of div4_clk then starts at its first rising edge and runs for 22 input periods, so that its end lies midway between two edges of an exact division (note *Count window of the div4 bench*). A point passes when the count is exactly 6 and the mean period is within 0.2% of 4 input periods. The inputs are 1.0, 2.0 and 3.2 GHz, followed by 0.8 (when above 3.26 GHz), 1.0, 1.125, 1.25, 1.4 and 1.6 times the corner's top band, and then 7.0 and 7.5 GHz where they lie above 1.6 times the band. The sweep stops at the first point that fails. The top band is that of the vco bench of 2026-12-20 (4.509, 3.627 and 5.584 GHz at typical, slow and fast). The bench tells the corners apart by vdda and returns div4_ok = 0 and div4_top_ratio = 0 at any other supply. div4_ok is 1 when every point up to 1.25 times the top band, and never less than 5.1 GHz (div4_fneed_ghz), passes. div4_fmax_ghz is the highest input of the unbroken sweep, and div4_top_ratio is that input over the top band.

The deck runs `.option method=trap reltol=1e-4 chgtol=1e-15` (note *Solver setting of the transient benches*). The figures of the present cells at each corner are listed in the following table (`signoff sim signoff/hoarlo.toml div4 --corner CORNER -j 1`, 2026-12-22, schematic). Currents, duty cycle and swing are taken at 3.2 GHz.

| figure | typical | slow | fast |
|---|---|---|---|
| div4_band_top_ghz | 4.509 | 3.627 | 5.584 |
| div4_fneed_ghz | 5.636 | 5.100 | 6.980 |
| div4_fmax_ghz | 7.500 | 7.500 | 8.934 |
| div4_top_ratio | 1.663 | 2.068 | 1.600 |
| div4_ok | 1 | 1 | 1 |
| buf_idd_ma | 2.425 | 2.169 | 2.721 |
| div1_idd_ma | 1.142 | 0.794 | 1.441 |
| div2_idd_ma | 1.145 | 0.796 | 1.445 |
| lvl_idda_ma | 0.318 | 0.280 | 0.360 |
| lvl_iddd_ma | 0.292 | 0.255 | 0.343 |
| div4_duty_pct | 52.5 | 52.3 | 53.1 |
| div4_duty_min_pct | 50.8 | 50.7 | 51.0 |
| div4_duty_max_pct | 55.9 | 56.7 | 58.7 |
| div1_swing_v | 0.363 | 0.352 | 0.361 |
| div2_swing_v | 0.353 | 0.349 | 0.352 |

The highest duty cycle is that of the highest point. At every corner the chain divides exactly at every input up to the end of its sweep, so its limit with the buffer in front was not found. With its 150 µA followers the level shifter draws 0.32 mA from vdda at typical against 0.11 mA before, and each divider stage draws 0.07 mA more with its 0.42 mA slave (1.14 against 1.07 mA), about 0.9 mW more in all at typical. The power bench gives 38.39 mW at typical against 37.56 mW with the first version (note *Power bench operating point with the present level shifter*). The runs took 5.4 CPU minutes (slow), 6.3 (typical) and 6.4 (fast) on a fully loaded machine. The same figures came from the runs of 2026-12-21, made with the same option line and, at typical and slow, with the earlier fixed count window, where every point showed exactly 6 edges.

The first version of the cell, with the gear deck, gave div4_fmax_ghz of 7.214, 5.803 and 8.934 GHz at typical, slow and fast on the sweep that then ended at 1.6 times the top band (bench div4, 2026-12-20, schematic), and 5.80 GHz at slow once 7.0 and 7.5 GHz were added (note *div4_top at the slow corner*).
