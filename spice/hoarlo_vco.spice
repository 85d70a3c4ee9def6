* ============================================================================
* hoarlo_vco.spice   Three-stage differential ring oscillator
* ============================================================================

.include hoarlo_ring_stage.spice

.subckt hoarlo_vco vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd vss

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Each stage is non-inverting from inp to outp, so the loop closes through
* the crossed pair at the first stage.
xs1    outn outp n1p  n1n  ib_vco vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vdda vdda vss hoarlo_ring_stage
xs2    n1p  n1n  n2p  n2n  ib_vco vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vdda vdda vss hoarlo_ring_stage
xs3    n2p  n2n  outp outn ib_vco vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vdda vdda vss hoarlo_ring_stage

* wire estimates, 15 fF on each ring node
cw1p   n1p  vss 15f
cw1n   n1n  vss 15f
cw2p   n2p  vss 15f
cw2n   n2n  vss 15f
cw3p   outp vss 15f
cw3n   outn vss 15f

* ----------------------------------------------------------------------------
* Tail mirror and enable
* ----------------------------------------------------------------------------
xmd    ib_vco ib_vco vss  vss   sg13_hv_nmos w=10u  l=1u    ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ 0.26 V overdrive at 50 uA
xmoff  ib_vco en_b   vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ sinks ib_vco with the ring off
xenp   en_b   vco_en vddd vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xenn   en_b   vco_en vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Off-switch bias
* ----------------------------------------------------------------------------
* hold follows the inverse of each band bit between 0 V and vsw. It feeds
* only gate-free nodes through 100 kohm, so the divider carries no load.
xrs1   vddd vsw  vss  rppd w=0.5u l=40u                    $ 21 kohm each, 28 uA
xrs2   vsw  vss  vss  rppd w=0.5u l=40u
xhp0   hold0 band0 vsw  vsw   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn0   hold0 band0 vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp1   hold1 band1 vsw  vsw   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn1   hold1 band1 vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp2   hold2 band2 vsw  vsw   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn2   hold2 band2 vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp3   hold3 band3 vsw  vsw   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn3   hold3 band3 vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp4   hold4 band4 vsw  vsw   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn4   hold4 band4 vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Varactor gate bias
* ----------------------------------------------------------------------------
* Taps at 0.7, 0.8 and 0.9 of vdda, with vdda itself as the fourth, place
* the varactor segments 0.25 V apart. The taps follow vdda, so the flat
* Kvco span moves by about 0.1 V at the supply corners.
xrv1   vdda vg2  vss  rppd w=0.5u l=20u                    $ 10.5 kohm a step, 24 uA
xrv2   vg2  vg1  vss  rppd w=0.5u l=20u
xrv3   vg1  vg0  vss  rppd w=0.5u l=20u
xrv4   vg0  vss  vss  rppd w=0.5u l=140u
.ends hoarlo_vco
