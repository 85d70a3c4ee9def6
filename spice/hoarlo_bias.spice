* ============================================================================
* hoarlo_bias.spice   Delta-Vbe bias, reference voltage and ready flag
* ============================================================================

.subckt hoarlo_bias pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl
+ ib_drv ib_cp vdda vddd vss

* Self-heating is off on every npn13G2 (selft=0): with it on, the model's
* thermal node goes NaN at 105 C and the transient stops.

* ----------------------------------------------------------------------------
* Enable, pll_en up to vdda
* ----------------------------------------------------------------------------
* weak pull-up keeps the block off while vddd is absent
xmen_pu  en_n    vss     vdda  vdda sg13_hv_pmos w=0.5u   l=20u        as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; about 1 uA pull-up
xmen_pd  en_n    pll_en  vss   vss  sg13_hv_nmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; wide, beats pull-up at vddd 1.14 V

xmen1_p  en_h    en_n    vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmen1_n  en_h    en_n    vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter
xmen2_p  enb_h   en_h    vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmen2_n  enb_h   en_h    vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter

* ----------------------------------------------------------------------------
* Delta-Vbe core, 5 uA a branch
* ----------------------------------------------------------------------------
* long mirror devices, because Vsd differs by 0.8 V between the branches
xmp1     pc      pc      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; 5 uA at Vsg near 1.1 V
xmp2     na      pc      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; matches xmp1
* The kit draws one area error per npn13G2 instance whatever its Nx, so
* each side is eight separate instances and the errors average.
xq1a     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; unit emitter, 1 of 8
xq1b     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1c     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1d     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1e     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1f     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1g     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq1h     na      na      vss     vss     npn13G2 Nx=1 selft=0                                                            ; as xq1a
xq2a     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; eight emitters, 1 of 8
xq2b     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2c     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2d     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2e     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2f     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2g     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
xq2h     pc      na      ne2     vss     npn13G2 Nx=8 selft=0                                                            ; as xq2a
* R1 sets the PTAT current, nVt ln8 / R1
xr1      ne2     vss     vss     rppd    w=1u    l=40u                                                           ; 10.9 kohm, 5 uA at 25 C

* disable and start-up
xmpc_off pc      en_h    vdda  vdda sg13_hv_pmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; switch
xmst     pc      sgb     na    vss  sg13_hv_nmos w=0.5u   l=10u        as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; weak, a few uA of start-up
xmst_pu  sgb     enb_h   vdda  vdda sg13_hv_pmos w=0.5u   l=20u        as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; about 1 uA pull-up
xmst_off sgb     enb_h   vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; switch
xmst_pd  sgb     nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA, beats the pull-up

* ----------------------------------------------------------------------------
* NMOS bias line, core running sense
* ----------------------------------------------------------------------------
xmp3     nd      pc      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; matches xmp1
xmnd     nd      nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA diode

xmrun_pu run_b   vss     vdda  vdda sg13_hv_pmos w=0.5u   l=20u        as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; about 1 uA pull-up
xmrun_pd run_b   nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; matches xmnd

* ----------------------------------------------------------------------------
* Reference voltage vbg
* ----------------------------------------------------------------------------
xmp4     vbg     pc      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; matches xmp1
* R2 / R1 trimmed for zero slope of vbg at 50 C
xr2      vbg     nq3     vss     rppd    w=1u    l=286u                                                          ; sets the PTAT share of vbg
* Vbe times 1.15 lifts the flat point from 1.04 V to near 1.2 V
xq3      nq3     nb3     vss     vss     npn13G2 Nx=1 selft=0                                                            ; unit emitter
xra      nq3     nb3     vss     rhigh   w=0.5u  l=26u                                                           ; with xrb, Vbe times 1.15
xrb      nb3     vss     vss     rhigh   w=0.5u  l=172u                                                          ; about 1.5 uA of the branch

* ----------------------------------------------------------------------------
* Voltage to current, vbg over Rref
* ----------------------------------------------------------------------------
xmta     tail    nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA tail
xmna     oa      fb      tail  vss  sg13_hv_nmos w=4u     l=1u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pair, low offset at 2.5 uA
xmnb     pg      vbg     tail  vss  sg13_hv_nmos w=4u     l=1u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pair, low offset at 2.5 uA
xmpa     oa      oa      vdda  vdda sg13_hv_pmos w=2u     l=2u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; mirror load
xmpb     pg      oa      vdda  vdda sg13_hv_pmos w=2u     l=2u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; mirror load

xmref    fb      pg      vdda  vdda sg13_hv_pmos w=16u    l=1u    ng=2 as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05 ; 25 uA, half an output
xrref    fb      vss     vss     rppd    w=1u    l=188u                                                          ; 48 kohm, vbg / 25 uA
* dominant pole on the output gate line
xcc      vdda    pg      cap_cmim w=30u   l=30u                                                                  ; 1.35 pF, phase margin of the V-I loop
xmpg_off pg      en_h    vdda  vdda sg13_hv_pmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; switch

* ----------------------------------------------------------------------------
* Output mirrors, 50 uA each
* ----------------------------------------------------------------------------
xmo_vco  ib_vco  pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; 50 uA, Vsd above 0.4 V at vdda - 0.6
xmo_buf  ib_buf  pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco
xmo_div1 ib_div1 pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco
xmo_div2 ib_div2 pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco
xmo_lvl  ib_lvl  pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco
xmo_drv  ib_drv  pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco
xmo_cp   ib_cp   pg      vdda  vdda sg13_hv_pmos w=32u    l=1u    ng=4 as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05 ; as xmo_vco

* ----------------------------------------------------------------------------
* vdda monitor, trips near 2.2 V falling
* ----------------------------------------------------------------------------
xrtop    vdda    tap     vss     rhigh   w=1u    l=160u                                                          ; 5 uA divider, high side
xrbot    tap     nh      vss     rhigh   w=1u    l=186u                                                          ; trip near 2.24 V rising
xrhys    nh      vss     vss     rhigh   w=1u    l=7u                                                            ; 45 mV of hysteresis
xmhys    nh      low_h   vss   vss  sg13_hv_nmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; shorts xrhys while vdda is low

xmct     ctail   nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA tail
xmc1     cd      vbg     ctail vss  sg13_hv_nmos w=4u     l=1u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pair
xmc2     co      tap     ctail vss  sg13_hv_nmos w=4u     l=1u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; pair
xmcp1    cd      cd      vdda  vdda sg13_hv_pmos w=2u     l=2u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; mirror load
xmcp2    co      cd      vdda  vdda sg13_hv_pmos w=2u     l=2u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; mirror load
* hold co high while off, else the inverter below draws shoot-through current
xmco_off co      en_h    vdda  vdda sg13_hv_pmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; switch

xmi1_p   vok     co      vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmi1_n   vok     co      vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter
xmi2_p   low_h   vok     vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmi2_n   low_h   vok     vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter

* ----------------------------------------------------------------------------
* ready, enabled and running and vdda good
* ----------------------------------------------------------------------------
xmr1_p   nr1     low_h   vdda  vdda sg13_hv_pmos w=3u     l=0.5u       as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; three in series, wider
xmr2_p   nr2     enb_h   nr1   vdda sg13_hv_pmos w=3u     l=0.5u       as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; three in series, wider
xmr3_p   ok_h    run_b   nr2   vdda sg13_hv_pmos w=3u     l=0.5u       as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; three in series, wider
xmr1_n   ok_h    low_h   vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small
xmr2_n   ok_h    enb_h   vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small
xmr3_n   ok_h    run_b   vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small

* ready rises only after ok_h has held for about 0.25 us, because the
* comparator passes a short pulse while vbg is still settling
xmok_p   okb_h   ok_h    vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmok_n   okb_h   ok_h    vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter
* The filter source has its own gate line. On pc, its gate charge moved
* vbg by 35 mV when okd was cleared, in the direction of the trip.
xmf_bn   pf      nd      vss   vss  sg13_hv_nmos w=2u     l=4u         as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA, matches xmnd
xmf_bp   pf      pf      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; diode, matches xmf_src
xmf_src  okd     pf      vdda  vdda sg13_hv_pmos w=4u     l=4u         as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; 5 uA
xmf_clr  okd     okb_h   vss   vss  sg13_hv_nmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; clears okd in a few ns
xcf      okd     vss     cap_cmim w=26u   l=26u                                                                  ; 1 pF, 0.25 us with xmf_src
xmf1_p   okdb    okd     vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmf1_n   okdb    okd     vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter
xmf2_p   okf     okdb    vdda  vdda sg13_hv_pmos w=2u     l=0.5u       as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; small logic inverter
xmf2_n   okf     okdb    vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; small logic inverter

* down to vddd, the pull-down only conducts once vdda is up
xmls_pd  xr      okf     vss   vss  sg13_hv_nmos w=1u     l=0.5u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; hv gate takes vdda levels
xmls_pu  xr      vss     vddd  vddd sg13_lv_pmos w=0.5u   l=10u        as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; below 1 uA from vddd
xinv_rdy ready   xr      vddd    vss     sg13g2_inv_1

.ends hoarlo_bias
