* ============================================================================
* hoarlo_ring_stage.spice   Differential HBT ring stage with tuning
* ============================================================================

.subckt hoarlo_ring_stage inp inn outp outn bias vctrl
+ band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vg3 vdda vss

* Self-heating is off on every npn13G2 (selft=0): with it on, the model's
* thermal node goes NaN at 105 C and the transient stops.

* ----------------------------------------------------------------------------
* Switching pair and loads
* ----------------------------------------------------------------------------
xq1    outn inp  tail vss   npn13G2 Nx=2 selft=0                  $ 2 mA peak, 1 mA a unit emitter
xq2    outp inn  tail vss   npn13G2 Nx=2 selft=0
xrl1   vdda outn vss        rppd w=4u l=5.25u             $ 360 ohm with the node load sets the delay
xrl2   vdda outp vss        rppd w=4u l=5.25u

* Loads are rppd, not rsil, because the rsil temperature coefficient moved
* the ring by -0.24 %/K and pushed the slow corner below 3.4 GHz.

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
xmt    tail bias vss vss    sg13_hv_nmos w=400u l=1u ng=40 as=79.0p ad=76.0p ps=435.8u pd=415.2u  $ 40x the 10u/1u diode, 2 mA

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Four hv PMOS segments a side, gate on vctrl, and source, drain and well
* AC coupled to the ring and biased from taps vg0 to vg3. A segment's C(V)
* step lies about 0.6 V below its tap, where an NMOS on the substrate would
* need 0.83 V, so the comb reaches the top of the window with its highest
* tap at 2.2 V, below the headroom of a current-fed tap at 2.375 V.
* The top segment is 1.7 times the others, because the comb has no tap
* above it and the slope would fall away near vmid + 0.3 V.

xccp0  outp gp0 cap_cmim w=8.0u l=8.0u  $ 98 fF, four times the varactor
xrgp0  gp0 vg0 vss rhigh w=0.5u l=15u  $ 49 kohm, 5 ns bias settling
xvp0   gp0 vctrl gp0 gp0 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u  $ 20 fF to 10 fF across the step
cwp0   gp0 vss 6f  $ well to substrate, estimate
xccp1  outp gp1 cap_cmim w=8.0u l=8.0u
xrgp1  gp1 vg1 vss rhigh w=0.5u l=15u
xvp1   gp1 vctrl gp1 gp1 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u
cwp1   gp1 vss 6f
xccp2  outp gp2 cap_cmim w=8.0u l=8.0u
xrgp2  gp2 vg2 vss rhigh w=0.5u l=15u
xvp2   gp2 vctrl gp2 gp2 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u
cwp2   gp2 vss 6f
xccp3  outp gp3 cap_cmim w=10.4u l=10.4u  $ 166 fF
xrgp3  gp3 vg3 vss rhigh w=0.5u l=15u
xvp3   gp3 vctrl gp3 gp3 sg13_hv_pmos w=8.8u l=1u ng=1 as=2.99p ad=2.99p ps=18.28u pd=18.28u
cwp3   gp3 vss 9f

xccn0  outn gn0 cap_cmim w=8.0u l=8.0u
xrgn0  gn0 vg0 vss rhigh w=0.5u l=15u
xvn0   gn0 vctrl gn0 gn0 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u
cwn0   gn0 vss 6f
xccn1  outn gn1 cap_cmim w=8.0u l=8.0u
xrgn1  gn1 vg1 vss rhigh w=0.5u l=15u
xvn1   gn1 vctrl gn1 gn1 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u
cwn1   gn1 vss 6f
xccn2  outn gn2 cap_cmim w=8.0u l=8.0u
xrgn2  gn2 vg2 vss rhigh w=0.5u l=15u
xvn2   gn2 vctrl gn2 gn2 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u
cwn2   gn2 vss 6f
xccn3  outn gn3 cap_cmim w=10.4u l=10.4u
xrgn3  gn3 vg3 vss rhigh w=0.5u l=15u
xvn3   gn3 vctrl gn3 gn3 sg13_hv_pmos w=8.8u l=1u ng=1 as=2.99p ad=2.99p ps=18.28u pd=18.28u
cwn3   gn3 vss 9f

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* Each bit switches a cmim pair across the stage. hold is 0 V with the bit
* set and about 0.6 V with it clear, so an off switch has its drain and
* source reverse biased under the full ring swing.

xcp0   outp ap0 cap_cmim w=3.1u l=3.1u m=1  $ 15 fF unit, 0.053 of Cmin
xcn0   outn an0 cap_cmim w=3.1u l=3.1u m=1
xsw0   ap0 band0 an0 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ 175 ohm a side, on/off ratio above 5
xhp0   ap0 hold0 vss rhigh w=0.5u l=30u  $ 100 kohm, well above the off drain impedance
xhn0   an0 hold0 vss rhigh w=0.5u l=30u

xcp1   outp ap1 cap_cmim w=3.1u l=3.1u m=2
xcn1   outn an1 cap_cmim w=3.1u l=3.1u m=2
xsw1   ap1 band1 an1 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhp1   ap1 hold1 vss rhigh w=0.5u l=30u
xhn1   an1 hold1 vss rhigh w=0.5u l=30u

xcp2   outp ap2 cap_cmim w=3.1u l=3.1u m=4
xcn2   outn an2 cap_cmim w=3.1u l=3.1u m=4
xsw2   ap2 band2 an2 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=4 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhp2   ap2 hold2 vss rhigh w=0.5u l=30u
xhn2   an2 hold2 vss rhigh w=0.5u l=30u

xcp3   outp ap3 cap_cmim w=3.1u l=3.1u m=8
xcn3   outn an3 cap_cmim w=3.1u l=3.1u m=8
xsw3   ap3 band3 an3 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=8 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhp3   ap3 hold3 vss rhigh w=0.5u l=30u
xhn3   an3 hold3 vss rhigh w=0.5u l=30u

xcp4   outp ap4 cap_cmim w=3.1u l=3.1u m=16
xcn4   outn an4 cap_cmim w=3.1u l=3.1u m=16
xsw4   ap4 band4 an4 vss sg13_lv_nmos w=2u l=0.13u ng=2 m=16 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhp4   ap4 hold4 vss rhigh w=0.5u l=30u
xhn4   an4 hold4 vss rhigh w=0.5u l=30u

* ----------------------------------------------------------------------------
* Fixed load
* ----------------------------------------------------------------------------
xcfp   outp vss cap_cmim w=8.1u l=8.1u                   $ 100 fF, sets the top band
xcfn   outn vss cap_cmim w=8.1u l=8.1u
.ends hoarlo_ring_stage
