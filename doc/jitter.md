# Jitter at 3.2 GHz

## 1 Design

The integrated jitter of mode 3 (3.2 GHz, N = 32) is estimated source by source. Each source's noise is taken from ngspice runs of the transistor blocks, carried to the output phase through its own closed-loop transfer, and integrated from 10 kHz to 50 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise. The host reference's phase noise is an assumption (section 4). The estimate is made by hoarlo/bench/jitter.py, with the ring's impulse sensitivity in hoarlo/isf.py and the loop transfers in hoarlo/loopnoise.py.

L(f) is single-sideband phase noise and every density is one-sided. The rms jitter is

    σ = sqrt(2 ∫ L(f) df) / (2π · 3.2 GHz),   f from 10 kHz to 50 MHz

with L(f) joined as a power law between the points of a 1200-point logarithmic grid. The sources are independent and add in power.

## 2 Sources

The sources, the runs that give their noise and the transfer that carries it to the output are listed in the following table. G is the open-loop gain Icp·Kvco·Z(f) / (j2πf·N), with Z the filter impedance. Each transfer acts on the phase, so L(f) takes its magnitude squared.

| source | simulation | transfer to the output |
|---|---|---|
| ring | 24 charge kicks in one transient against a kick-free run, and .noise at 12 frozen points of the cycle | free-running L(f) times 1 / (1 + G) |
| bias | .noise of the voltage at the filtered tail gate from hoarlo_bias and the tail mirror, and a ring run with 4 µA more into ib_vco | frequency noise through df/dV, times 1 / (1 + G) |
| pump | .noise of the output current with up and dn both on, at the trim code, and the reset pulse width from a PFD run | gated by the reset pulse, times 2π·N / Icp · G / (1 + G) |
| filter resistor | .noise of the filter with the varactor load, referred to a voltage in series with R | through the C2 divider to vctrl, 2π·Kvco / (j2πf), times 1 / (1 + G) |
| receiver | .noise of the first stage of hoarlo_refrx frozen at its switching point, and a transient of its input slew | edge jitter drawn afresh each reference edge, times N·G / (1 + G) |
| divider | div_noise deck and the divider budget (doc/divider_jitter.md) | jitter of the divide-by-4 at the detector, as the receiver |
| reference | assumed (section 4) | N·G / (1 + G) |

### 2.1 Ring

The ring runs in band 6 at the vctrl that gives 3.2 GHz, found from a pair of ring runs 0.1 V apart, with hoarlo_bias, hoarlo_vcobuf and the followers of the divider and driver as its loads. The impulse sensitivity h(x) of each stage (rad/C) comes from 8 triangular kicks a stage of 1 fC, put into the stage's p output and taken out of its n output, 4 periods apart. The shift of each kick is the change, across it, of the mean delay of the differential output crossings behind the kick-free run. A Fourier series of three harmonics is fitted to the 8 shifts of each stage. h is the Γ(x) / q_max of A General Theory of Phase Noise in Electrical Oscillators (A. Hajimiri, T. H. Lee). Phase 0 is a rising crossing of outp - outn.

The kick-free run's last cycle gives the node voltages at 12 even phases. At each of them the six ring nodes are held by sources behind noiseless 1 Ω resistors and .noise gives each stage's differential noise current (ip - in) / 2. Its white density at 3.2 GHz, S(x), and the flicker coefficient K(x) of every device (the density times f, averaged below 1.1 MHz) give

    L_ring(f) = [ Σ mean(h² S) + Σ (mean(h sqrt(K)))² / f ] / (2 (2πf)²)

summed over stages and devices. The tail current of a stage reaches one output or the other as the pair switches, so its flicker changes sign over the cycle, which a density cannot show. The tails are therefore treated as frequency noise, (df/dI)²·K / f for each stage, with df/dI from a ring run that draws 50 µA more from one tail (doc/notes/jitter-tail-flicker.md).

### 2.2 Pump

The pump's noise flows only while both switches are on, during the reset pulse of width τ (the mean of the gated up and dn pulses at zero phase error). With d = τ·fref the estimate takes d²·S(f) at baseband and folds S(k·fref) down with weight 2·d²·sinc²(k·d) from the first 200 harmonics (doc/notes/jitter-pump-gating.md).

## 3 Loop

The loop values are the simulated ones unless the caller gives others. The pump current is measured at the code that the trim law gives for the measured Kvco (Icp = 100 µA · (250 MHz/V) / 28 · 32 / Kvco, in 4 µA steps), and R, C1 and C2 are fitted to the impedance of hoarlo_lpf with the varactors on vctrl below 100 MHz, so C2 holds the varactors. The values at typical are listed in the following table.

| quantity | value |
|---|---|
| Kvco at the lock point | 532.2 MHz/V (band 6, vctrl 1.310 V) |
| Icp | 54.5 µA (code 13) |
| R, C1, C2 | 12.06 kΩ, 30.72 pF, 2.717 pF |
| closed-loop -3 dB bandwidth | 2.53 MHz |
| reset pulse width | 485 ps |

## 4 Assumptions and omissions

The host reference is assumed to have a phase noise of -150 dBc/Hz far out, rising as 1/f to -130 dBc/Hz at 10 kHz, at 100 MHz. Multiplied by 32 in band, this gives -100 dBc/Hz at 10 kHz at the output.

The estimate rests on the following assumptions.

- Every frozen point is a DC operating point, so charge storage in the HBTs is not in the noise densities.
- Up-converted white noise uses the density at 3.2 GHz for every harmonic of h.
- The bias noise at ib_vco is taken with the ring frozen at phase 0.
- The pump's both-on noise is taken at DC with both switches held on, and its gate is a rectangle of the reset width.
- The receiver's noise is referred to its input by the first stage's DC gain at its switching point and divided by the input slew there.

The PFD, the divide-by-5 to 8 with its retiming, the level shifter, hoarlo_vcobuf and hoarlo_cmldrv are not in the estimate. The first three reach the output as detector edge jitter, which the loop passes as it passes the divider's (119 fs at the detector gives 31 fs at the output). The buffers and the driver add a broadband floor at the output.

The kick set was checked once against its own settings at typical. Kicks of 0.5 fC gave an h_rms within 1.1% of that of 1 fC kicks in every stage (no single shift per charge differed by more than 1.3 mrad/fC, against a peak of 26 mrad/fC). A step of 200 points a cycle instead of 100 moved h_rms by at most 1.8%.

## 5 Results

The figures below come from one run of `python3 -m hoarlo.bench.jitter --plot doc/phase_noise_typical.png` at the typical corner on 2026-12-21, in the environment (header and cell netlist) that `signoff sim signoff/hoarlo.toml model --corner typical` sets up. They are schematic figures and estimates. The jitter of every source at the output is listed in the following table.

| source | jitter (ps rms, 10 kHz to 50 MHz) |
|---|---|
| ring | 3.59 |
| bias | 2.70 |
| pump | 0.39 |
| filter resistor | 0.35 |
| reference (assumed) | 0.22 |
| divider | 0.031 |
| receiver | 0.007 |
| total | 4.53 |

The total is under the specification's 8 ps and under the stretch figure of 6 ps. The ring and the bias set it. The free-running ring has -87.2 dBc/Hz at 1 MHz, with h_rms of 0.017 rad/fC in each stage and its flicker corner near 2 kHz. The bias noise at ib_vco is 92 nV/√Hz at 10 kHz and 26 nV/√Hz at 1 MHz, mostly from the mirror diode of hoarlo_vco and the reference devices of hoarlo_bias, and df/dV at ib_vco is 1.92 GHz/V.

The run took 3.5 CPU minutes of ngspice, with at most two runs at a time, and 2.0 minutes of wall time. Three other runs of the estimate gave the same figures in 3.0 to 3.8 CPU minutes, depending on the load of the machine. Timed one by one, the div_noise deck took 80 s and the two kick transients 72 s.

doc/phase_noise_typical.png shows L(f) at the output by source. It was generated by the same run.

The row jitter_3g2 takes its figure from the model bench, which runs the same estimate at typical with the pump current of the code that the model's calibration chose for mode 3 (code 13 with the trim constant at 700) and the gain of its fitted tuning curve at the lock point (511.2 MHz/V). On the ring with the filtered tail gate and the flat-reference varactor taps, that run gave 4.14 ps rms, of which the ring gave 3.88 ps and the bias 1.33 ps (bench model, typical, 2026-12-21, schematic, estimate), against 4.61, 3.65 and 2.75 ps on the ring before. The table above is of the ring before. The noise of the tap chain's own devices is not a source of the estimate yet.

## 6 Use

The command needs the environment of a signoff command bench whose cells include every block: SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VDDA, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, in which the decks are written. --icp sets the pump current of the loop (A), and --plot writes the figure, which needs matplotlib. The command prints the figures in the following table.

| name | content |
|---|---|
| jitter_ps | total, ps rms |
| pn_SOURCE_ps | one source (ring, bias, pump, resistor, receiver, divider, reference), ps rms |
| kvco_mhz_v, icp_ua, bandwidth_mhz | the loop of the estimate |
| jitter_cpu_minutes | CPU time of the ngspice runs |

Only typical, slow and fast have a band preset.
