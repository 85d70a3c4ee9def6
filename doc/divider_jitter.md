# Divider jitter budget

## 1 Design

The CML divide-by-4 is two hoarlo_cmldiv2 stages. Under the linear time-variant model of Jitter Analysis of Current-Mode Logic Frequency Dividers (M. Aleksic), only noise of the slave latch and its level-shifting follower during the output transition becomes jitter (sections 4.3 and 4.5). The budget (hoarlo/divjitter.py) takes that noise from ngspice .noise runs at frozen operating points, carries it through the sinc transfer of section 5.4 into the jitter of each stage, and passes the sum of the stage jitter powers (section 4.1) through the closed loop. The result is the jitter added between 10 kHz and 50 MHz, referred to the oscillator output. It is an estimate from simulated small-signal noise and sensitivities, because ngspice has no periodic noise analysis.

## 2 Noise at frozen operating points

benches/div_noise.sp holds the divider under test with its clock high, so that the slave is transparent, and forces the master outputs to a fixed differential. Master noise is left out in this way, as section 4.3 shows it does not reach the output. The master differential is stepped over 15 values from full switching to zero, which walks the slave output vd = v(q) - v(qb) across its transition. One more point holds the clock low, so the slave stores its state as it does before the clock edge. It is solved with a DC nudge of at most 20 µA into q, so that the solver ends on a stored state and not on the metastable one, and either stored state serves because the density below holds both outputs. The stage under test is the second one: its outputs carry the 8 fF top-level wires and hoarlo_lvlshift, whose followers are the level-shifting followers of the model.

At every point a 0 A current source at q is the noise input, and the noise output is the differential voltage at the level shifter's comparator inputs (sp, sn), after its followers and its rppd level shift. The input-referred density is therefore one current at q that gives the whole differential noise, including both latch outputs, the followers, the level-shift resistors and the level shifter's bias mirror. An .ac run with 1 A into q gives the differential impedance. Each point is written as one file, div_noise_NN.txt, with the following columns.

| column | unit | content |
|---|---|---|
| frequency | Hz | 1 kHz to 100 GHz, 10 points a decade |
| inoise_spectrum | A/√Hz | one-sided noise current at q |
| zq | Ω | magnitude of v(q, qb) for 1 A into q |
| vd | V | v(q) - v(qb) at the point, constant down the file |
| holding | | 1 for the hold point, else 0 |

The settled track point gives the latch values. R_Q is zq at 1 kHz, C_Q is fitted to the single-pole roll-off of zq, V_sw is the largest track vd and I0 = V_sw / R_Q. The delay is t_d = R_Q C_Q / 2 (equation 5.2).

## 3 Stage jitter

The transfer of equation (5.8) is

    |H_j(f, τ)|² = (T / 2 I0)² w(τ)² sinc²(f T),   w(τ) = 1 + τ / (R_Q C_Q),   -2 t_d ≤ τ ≤ t_d

where T is the period of the stage output. For τ < 0 the noise of the hold point is used. For 0 ≤ τ ≤ t_d the output is taken to fall linearly (equation 5.1), so vd = V_sw (1 - τ / t_d), and the density is interpolated between the track points at that vd. The stage jitter power is

    σ² = (1/T) ∫ dτ ∫ |H_j(f, τ)|² S(f, τ) df,   f from 10 kHz to 100 GHz

with S the one-sided density of section 2. Equation (5.12) carries a factor 2 for the two outputs and uses a two-sided density S_n0 for each output. The lumped one-sided density holds both of these, so S = 4 S_n0 and the factor 2 is not applied again. The sinc² weight is integrated by Simpson's rule on a grid that is logarithmic below 1/T and has 40 points a lobe above it.

## 4 Corrected closed form

For white noise that does not depend on τ, equations (5.8) and (5.12) give

    σ² = (2/T) S_n0 (T / 2 I0)² ∫ w(τ)² dτ ∫ sinc²(f T) df

With R_Q C_Q = 2 t_d the first integral is 3 t_d - 3 t_d / 2 + 3 t_d / 4 = 9 t_d / 4. The second is K / (π T), with K the constant defined in section 5.5.1. Then

    σ² = (2/T) S_n0 (T² / 4 I0²) (9 t_d / 4) K / (π T) = 9 S_n0 K t_d / (8 π I0²)

Section 5.5.1 prints 9 S_n0 K t_d / (8 I0), which drops the π of K / (π T) and one power of I0 in its last two lines. Its result with t_d from equation (5.2) becomes 9 S_n0 K R_Q C_Q / (16 π I0²). For noise that is white well past 1/T, K tends to π. The budget uses the closed form only in a test, where it matches the numerical integral within 1% for white noise.

## 5 Kick check

The weight w(τ) / 2 I0 is the shift of the output crossing per unit charge injected at q. The same bench checks it on the transistors. The divider runs free at 3.2 GHz with the master forcing opened, and 31 transients each inject 0.75 fC into q at one time across a transition, 8 ps apart early and 2.5 ps apart over the last 47 ps before the crossing of sp - sn. Each shift of the crossing of sp - sn against a kick-free run, divided by the charge, gives the simulated sensitivity. Its square is integrated over the kick time (with the exponential tail before the first kick) and divided by 9 t_d / 4 / (2 I0)², the model's value. This ratio is printed as div_kick_ratio. It is the factor by which the model's jitter power is off for white noise, and div4_jitter_kick_fs is the added jitter scaled by its square root.

In the runs of the first version of the cell (section 7), near the latch crossing the largest simulated sensitivity was 1.37 to 1.48 times 1 / 2 I0, against the model's 1.5. It started well before -2 t_d, with a tail that decayed over 18 ps (fast) to 42 ps (slow), and it ended 4 to 10 ps after the latch crossing, at the follower crossing. The long tail at the slow corner is what put its ratio above 1.

## 6 Closed loop

Every stage draws its jitter afresh at each feedback edge, because the noise is correlated over picoseconds and the edges are 10 ns apart. At the phase detector the divider jitter is therefore white up to half the reference frequency, and equation (3.11) applies with B_FD = 50 MHz:

    σ_out² = σ_div² ∫ |H(f) / N|² df / B_FD,   f from 10 kHz to 50 MHz

H(f) is equation (3.1) with K_p = I_cp / 2π, K_O = 2π K_vco and F(s) the impedance of R in series with C1, in parallel with C2. The defaults are the loop's nominal values, which any argument overrides.

| quantity | default |
|---|---|
| K_vco | 250 MHz/V |
| I_cp | 100 µA |
| R, C1, C2 | 12.1 kΩ, 30.7 pF, 2.36 pF |
| N | 28 |
| reference | 100 MHz |

The nominal loop has a bandwidth of 2.50 MHz, and 6.8% of white divider jitter power between 10 kHz and 50 MHz reaches the output.

The command `python3 -m hoarlo.divjitter NOISEFILE ...` takes the div_noise_*.txt files of one corner, or their folder, as the div_noise bench does in its post command. The kick set (div_kick_ref.txt and div_kick_NN.txt) must be in the same folder, because the bench writes it beside the noise files. The command prints the following figures.

| figure | unit | content |
|---|---|---|
| div4_jitter_fs | fs rms | added jitter of the divide-by-4 at the output, by the model |
| div_kick_ratio | | simulated against model sensitivity power (section 5) |
| div4_jitter_kick_fs | fs rms | div4_jitter_fs times the square root of div_kick_ratio |

No figure is printed and the exit is non-zero if a noise file or the kick set is missing, empty or garbled. A value that is not a number (NaN), a frequency or time that does not rise, and a vd or holding that changes inside one noise file all count as garbled.

## 7 Results

The figures of the present cell come from bench div_noise (benches/div_noise.sp, `signoff sim signoff/hoarlo.toml div_noise --corner slow`, 2026-12-21) on the schematic of hoarlo_cmldiv2 and hoarlo_lvlshift, with the budget run as its post command on the default loop. They are listed in the following table. Both stages use the noise of the stage that drives hoarlo_lvlshift. The run took 4.6 CPU minutes with the machine fully loaded.

| corner | I0 (µA) | R_Q (Ω) | C_Q (fF) | t_d (ps) | stage 1 (fs) | stage 2 (fs) | added at output (fs) | div_kick_ratio | scaled by kick check (fs) |
|---|---|---|---|---|---|---|---|---|---|
| slow | 280 | 1167 | 38.7 | 22.6 | 174.8 | 187.0 | 66.9 | 1.51 | 82.4 |

At the slow corner the divide-by-4 adds 67 fs rms between 10 kHz and 50 MHz by the model, and 82 fs with the simulated sensitivity, against the limit of 200 fs. This is an estimate from the schematic with simulated device noise, not from an extracted layout. The typical and fast corners were not run on the present cell. C_Q now holds the 8 fF top-level wire, which is most of its rise from the earlier 31.4 fF. The slave's higher current offsets the larger C_Q in t_d. The rise in stage jitter over the earlier cell is taken to come from the level shifter, whose noise the earlier bench did not see, but the two were not run apart. A run of the same bench with the level shifter's followers at 50 µA gave 80.1 fs, a div_kick_ratio of 5.05 and 179.9 fs after the kick check (note *Level shifter as the load of the divider noise bench*).

The first version of the cell (slave at 0.33 mA, a second divider as the load and no top-level wire) gave the figures in the following table (bench div_noise, schematic, 2026-12-20). They are kept for comparison and are not figures of the present cell.

| corner | I0 (µA) | R_Q (Ω) | C_Q (fF) | t_d (ps) | stage 1 (fs) | stage 2 (fs) | added at output (fs) | div_kick_ratio | scaled by kick check (fs) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 341 | 1021 | 28.4 | 14.5 | 83.0 | 85.8 | 31.2 | 1.02 | 31.5 |
| slow | 231 | 1454 | 31.4 | 22.8 | 132.5 | 133.6 | 49.2 | 1.28 | 55.7 |
| fast | 459 | 812 | 26.2 | 10.6 | 60.5 | 62.8 | 22.8 | 0.96 | 22.4 |

With that cell, N = 32 and I_cp = 114.3 µA (the same bandwidth) gave 49.1 fs at slow. The noise between 10 kHz and 1 MHz was 0.2% of the stage jitter power, so flicker noise would change the result by under 2% even if all of it passed the loop at its peak gain of 1.22. Neither check was repeated on the present cell.

## 8 Check against the published example

The example of 16x in section 3.3 is computed from its stated inputs (K_P, K_O, N, K_F, z, p, a divider jitter of 100 ps and B_FD = 200 MHz). The loop bandwidth comes out at 4.76 MHz against the published 4.7 MHz, which the tests hold within 10%. With the section's own B_FD of 200 MHz (twice the input frequency), the exact integral of equation (3.12) gives an output jitter of 17.6 ps against the published 20 ps, 12% under. The section gives no value for the integral of |H|² and shows |H| only as a plot taken from the PLL it cites (Fig. 3.6), so the step to 20 ps cannot be traced. The published figure would need the integral to be about 30% larger, which about 154 MHz in place of the stated 200 MHz would give. The jitter case stays in the tests as a listed miss, and nothing is adjusted to reach the published figure.

## 9 Limits of the estimate

The step from (5.3) to (5.4) drops V_n / (R_Q C_Q) in the denominator, although the term it gives is of the same order in V_n as the terms kept. For the idealised waveform of (5.1), the first-order shift is V_n C_Q / (2 I0) · exp(-(t_d - τ) / (R_Q C_Q)), whose squared weight integrates to t_d instead of 9 t_d / 4. The transistor latch does not follow that waveform, and the kick check of section 5 measures how far the document's weight is from it at each corner.

The following are not yet in the figures:

- Both stages use the noise of the second stage, which drives hoarlo_lvlshift. The first stage drives the clock followers of a divider through the same 8 fF of wire, with no level-shift resistor or mirror in the path, and was not run separately with the present cell.
- ib_div and ib_lvl come from rppd resistors to vdda, not from hoarlo_bias, so bias noise is that of the resistors and the cells' own mirrors.
- The loop values are nominal. A loop gain 25% higher (3.1 MHz of bandwidth) raises the added jitter by about 9%.
- The kick check runs at 3.2 GHz, while the budget's stage periods follow N (2.8 GHz by default).
- The extracted divider is not simulated yet.
