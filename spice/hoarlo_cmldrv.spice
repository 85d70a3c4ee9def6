* ============================================================================
* hoarlo_cmldrv.spice   CML predriver and output stage
* ============================================================================

.subckt hoarlo_cmldrv inp inn drv_en ib_drv clk_p clk_n vdda vddd vss

* Self-heating is off on every npn13G2 (selft=0): with it on, the model's
* thermal node goes NaN at 105 C and the transient stops.

* ----------------------------------------------------------------------------
* Bias mirror and enable
* ----------------------------------------------------------------------------
* Every tail is a whole number of reference units (W 5 um, L 0.6 um), so the
* mirror ratio is set by count alone. The tails run at a higher Vds than the
* reference, so they carry somewhat more than their count gives.
XMref   ib_drv ib_drv vss vss  sg13_hv_nmos w=5u l=0.6u ng=1 m=1
+       as=1.7p ad=1.7p ps=10.68u pd=10.68u                            $ unit, Vgs 0.95 V at 50 uA
Cbias   ib_drv vss  25f                                                $ wire estimate, 150 um line to the tails

* drv_en low pulls the tail gates to vss, so every stage stops and both
* outputs rest at vdda. The bias output is then shorted to vss.
XMinvp  en_b drv_en vddd vddd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u                            $ static inverter, no load
XMinvn  en_b drv_en vss vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff   ib_drv en_b vss vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u                            $ sinks 50 uA well below the tail Vth

* ----------------------------------------------------------------------------
* Input followers
* ----------------------------------------------------------------------------
* Followers drop the vdda-high input by one Vbe, so the predriver collectors
* can sit below vdda without forward biasing their base-collector junctions.
XQfp    vdda inp fol_p vss     npn13G2 Nx=2 selft=0                            $ two emitters for Vbe matching
XQfn    vdda inn fol_n vss     npn13G2 Nx=2 selft=0
XMfp    fol_p ib_drv vss vss   sg13_hv_nmos w=5u l=0.6u ng=1 m=4
+       as=1.7p ad=1.7p ps=10.68u pd=10.68u                            $ 0.2 mA, drives the predriver bases
XMfn    fol_n ib_drv vss vss   sg13_hv_nmos w=5u l=0.6u ng=1 m=4
+       as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------------------------
* Predriver
* ----------------------------------------------------------------------------
* rppd loads hold the predriver swing near 0.36 V over temperature. The
* shared resistor lowers both outputs by about 0.35 V, which keeps the output
* pair out of saturation when its own swing is largest.
XQpp    pre_n fol_p pre_tail vss  npn13G2 Nx=2 selft=0                         $ 0.3 mA an emitter when on
XQpn    pre_p fol_n pre_tail vss  npn13G2 Nx=2 selft=0
XMpre   pre_tail ib_drv vss vss   sg13_hv_nmos w=5u l=0.6u ng=1 m=12
+       as=1.7p ad=1.7p ps=10.68u pd=10.68u                            $ 0.6 mA
XRpp    pre_top pre_p vss      rppd w=2u l=4.4u                        $ 600 ohm, 0.36 V swing
XRpn    pre_top pre_n vss      rppd w=2u l=4.4u
XRshift vdda pre_top vss       rppd w=2u l=4.2u                        $ 580 ohm, 0.35 V shift
Cprep   pre_p vss  4f                                                  $ wire estimate, 25 um
Cpren   pre_n vss  4f                                                  $ wire estimate, 25 um

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XQop    clk_n pre_p out_tail vss  npn13G2 Nx=4 selft=0                         $ 0.5 mA an emitter when on
XQon    clk_p pre_n out_tail vss  npn13G2 Nx=4 selft=0
XMout   out_tail ib_drv vss vss   sg13_hv_nmos w=5u l=0.6u ng=1 m=36
+       as=1.7p ad=1.7p ps=10.68u pd=10.68u                            $ 2.0 mA at its own Vds
XRop    vdda clk_p vss         rppd w=4u l=3.6u                        $ 250 ohm, 0.5 V a side
XRon    vdda clk_n vss         rppd w=4u l=3.6u
Cclkp   clk_p vss  6f                                                  $ wire estimate, 40 um to the cell edge
Cclkn   clk_n vss  6f                                                  $ wire estimate, 40 um to the cell edge

.ends hoarlo_cmldrv
