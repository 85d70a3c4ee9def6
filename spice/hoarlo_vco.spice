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
xs1    outn outp n1p  n1n  tailg  vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vg3  vdda vss hoarlo_ring_stage
xs2    n1p  n1n  n2p  n2n  tailg  vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vg3  vdda vss hoarlo_ring_stage
xs3    n2p  n2n  outp outn tailg  vctrl band0 band1 band2 band3 band4 hold0 hold1 hold2 hold3 hold4 vg0 vg1 vg2 vg3  vdda vss hoarlo_ring_stage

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
* The tail gate line is filtered so that the flicker noise of xmd and of
* the bias block reaches the tails only below about 0.5 MHz.
xrtf   ib_vco tailg vss rppd w=1u l=78u                    $ 20 kohm
xctf1  tailg  vss   cap_cmim w=57u l=57u                   $ 5 pF each, with the tail gates 0.3 us
xctf2  tailg  vss   cap_cmim w=57u l=57u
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
* Varactor taps
* ----------------------------------------------------------------------------
* The taps are a 20 uA copy of ib_vco, itself vbg over an rppd in the bias
* block, into an rppd ladder, so they are vbg times a resistor ratio and do
* not follow vdda. The copy is taken from the filtered tail gate, and its
* cascode keeps the drain of xmtc off vdda, which moved the taps 0.7 V/V.
xmtc   ntc    tailg vss  vss    sg13_hv_nmos w=4u  l=1u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 20 uA, 0.4 of xmd
xmtk   ntp    vddd  ntc  vss    sg13_hv_nmos w=16u l=1u  ng=2 as=3.04p ad=2.72p ps=19.04u pd=17.36u $ cascode, holds xmtc near 0.35 V whatever vdda
xmtp   ntp    ntp   vdda vdda   sg13_hv_pmos w=384u l=4u ng=32 as=65.28p ad=65.28p ps=437.6u pd=437.6u $ sized as xmto
xrtp   ntp    ntpf  vss         rhigh w=0.5u l=18u                                                    $ 59 kohm, so the wide mirror adds no tap noise
xctp   vdda   ntpf  cap_cmim w=26u l=26u                                                         $ 1 pF to vdda, so the gate follows ripple on vdda
xmto   vt3    ntpf  vdda vdda   sg13_hv_pmos w=384u l=4u ng=32 as=65.28p ad=65.28p ps=437.6u pd=437.6u $ wide, so it saturates at 0.165 V under 0.22 V of headroom at ff and 105 C

* ladder, 1.55, 1.75, 1.95 and 2.2 V at 20 uA
xrv3   vt3    vt2   vss  rppd w=1u l=50.7u                 $ 12.5 kohm
xrv2   vt2    vt1   vss  rppd w=1u l=40.4u                 $ 10 kohm
xrv1   vt1    vt0   vss  rppd w=1u l=40.4u
xrv0   vt0    vss   vss  rppd w=1u l=315u                  $ 77.5 kohm

* taps to the varactors
xrf3   vt3    vg3   vss  rhigh w=0.5u l=60u                $ 200 kohm, with 1 pF a 0.2 us filter on each tap
xrf2   vt2    vg2   vss  rhigh w=0.5u l=60u
xrf1   vt1    vg1   vss  rhigh w=0.5u l=60u
xrf0   vt0    vg0   vss  rhigh w=0.5u l=60u
xcg3   vg3    vss   cap_cmim w=26u l=26u
xcg2   vg2    vss   cap_cmim w=26u l=26u
xcg1   vg1    vss   cap_cmim w=26u l=26u
xcg0   vg0    vss   cap_cmim w=26u l=26u
.ends hoarlo_vco
