* ============================================================================
* hoarlo_refrx.spice   Reference receiver with bias hysteresis
* ============================================================================

.subckt hoarlo_refrx ref_in ref_clk vddd vss

* ----------------------------------------------------------------------------
* Termination to mid-supply
* ----------------------------------------------------------------------------
xrterm   ref_in  vt      vss     rppd    w=20u   l=3.6u                                                          ; 0.18 square, 50 ohm with contacts
xrtop    vddd    vt      vss     rppd    w=1u    l=15u                                                           ; 3.9 kohm, 0.15 mA divider
xrbot    vt      vss     vss     rppd    w=1u    l=15u                                                           ; matches xrtop
* 50 pF holds vt to 32 ohm at 100 MHz and 3 ohm at 1 GHz
xcvt_hi  vddd    vt      cap_cmim w=129u  l=129u                                                                 ; 25 pF
xcvt_lo  vt      vss     cap_cmim w=129u  l=129u                                                                 ; 25 pF

* ----------------------------------------------------------------------------
* AC coupling and input bias
* ----------------------------------------------------------------------------
xcac     ref_in  in1     cap_cmim w=18u   l=18u                                                                  ; 0.5 pF, corner 18 MHz with the bias resistors
* Rbias ties in1 to the replica threshold and Rhys feeds back the in-phase
* output, so at rest in1 sits about 70 mV on the side of its last state.
* Chys gives the same offset at once on every edge while the resistive one
* builds up, because a reference that stops near mid-swing would otherwise
* leave in1 at the threshold for several nanoseconds.
xrbias   vrep    in1     vss     rppd    w=0.5u  l=38u                                                           ; 20 kohm
xrhys    out2    in1     vss     rhigh   w=0.5u  l=55u                                                           ; 150 kohm, offset ratio 0.118
xchys    out2    in1     cap_cmim w=4.5u  l=4.5u                                                                 ; 30 fF, 65 mV kick at each edge

* replica of the input inverter, half width
xmrep_n  vrep    vrep    vss   vss  sg13_lv_nmos w=0.5u   l=0.3u       as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; half of xminv_n
xmrep_p  vrep    vrep    vddd  vddd sg13_lv_pmos w=1.25u  l=0.3u       as=4.25e-13 ad=4.25e-13 ps=3.18e-06 pd=3.18e-06 ; half of xminv_p
xcrep    vrep    vss     cap_cmim w=52u   l=52u                                                                  ; 4 pF, holds vrep within 6 mV

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------
xminv_n  out1    in1     vss   vss  sg13_lv_nmos w=1u     l=0.3u       as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; long channel, limits the current at threshold
xminv_p  out1    in1     vddd  vddd sg13_lv_pmos w=2.5u   l=0.3u       as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 ; threshold near mid-supply
xinv2    out2    out1    vddd    vss     sg13g2_inv_1                                                            ; restores the edge
xinv3    ref_clk out2    vddd    vss     sg13g2_inv_4                                                            ; drives phase detector, logic and pin

.ends hoarlo_refrx
