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

The slave is therefore the smaller latch. It is built from Nx=1 devices only, its load resistors are no longer than the swing needs, and it runs at 0.33 mA against 0.38 mA in the master. Neither current is pushed. In a development run at slow, both CML stages still divided at 9 GHz input, where the level shifter had stopped following, and the budget of hoarlo/divjitter.py on benches/div_noise.sp at slow gives 49 fs for the divide-by-4 (56 fs after its kick check) against the 200 fs limit (schematic). The load on each slave output, measured by an AC run of the cell at the crossing point (typical, schematic), is listed in the following table.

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

The div4 bench (benches/div4.sp) drives the first stage from a pulse pair behind 50 Ω with edges of 15% of the period, feeds every ib pin from hoarlo_bias, and loads div4_clk with four sg13g2_dfrbp_1 clock inputs. The input is stepped over 1.0, 1.5, 2.0, 2.4, 2.8, 3.2, 4.1, 5.125, 5.5, 6.0, 7.0 and 8.0 GHz. A point passes when div4_clk shows exactly 16 rising edges in 64 input periods and a mean period within 0.2% of 4 input periods. div4_ok is 1 when every point up to 5.125 GHz passes. The results of the schematic runs are listed in the following table. Currents, duty cycle and swing are taken at 3.2 GHz.

| figure | typical | slow | fast |
|---|---|---|---|
| div4_fmin_ghz | 1.0 | 1.0 | 1.0 |
| div4_fmax_ghz | 8.0 | 7.0 | 8.0 |
| div4_ok | 1 | 1 | 1 |
| div1_idd_ma | 1.071 | 0.748 | 1.350 |
| div2_idd_ma | 1.070 | 0.747 | 1.349 |
| lvl_idda_ma | 0.106 | 0.094 | 0.121 |
| lvl_iddd_ma | 0.290 | 0.255 | 0.353 |
| div4_duty_pct | 52.0 | 52.3 | 52.4 |
| div4_duty_min_pct | 50.7 | 50.7 | 50.8 |
| div4_duty_max_pct | 56.1 | 64.9 | 56.0 |
| div1_swing_v | 0.394 | 0.378 | 0.388 |
| div2_swing_v | 0.369 | 0.369 | 0.368 |

The swing figures are peak to peak and include the overshoot of about 20 mV above vdda. The highest duty cycle is that of the highest passing point. At slow the level shifter is near its limit at 7 GHz input (1.75 GHz out) and fails at 8 GHz, while the CML stages still divide.
