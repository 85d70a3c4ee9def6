* ============================================================================
* aid_bias.spice   Bias currents and band-gap bench aid
* ============================================================================

.subckt aid_bias pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp
+ vdda vddd vss ibias=50u

* currents from vdda
ivco vdda ib_vco  ibias
ibuf vdda ib_buf  ibias
idv1 vdda ib_div1 ibias
idv2 vdda ib_div2 ibias
ilvl vdda ib_lvl  ibias
idrv vdda ib_drv  ibias
icp  vdda ib_cp   ibias

* references and flag
bvbg  bg vss v = 1.2
rvbg  bg vbg 1k
bready rd vss v = v(vddd) * u(v(pll_en)-0.6)
rready rd ready 500
.ends aid_bias
