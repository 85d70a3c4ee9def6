* ============================================================================
* aid_cmldrv.spice   CML output driver bench aid
* ============================================================================

.subckt aid_cmldrv inp inn drv_en ib_drv clk_p clk_n vdda vddd vss swing=0.4 gain=10

ben en vss v = u(v(drv_en)-0.6)
bp qp vss v = v(vdda) - v(en) * swing/2 * (1 - tanh(gain*(v(inp)-v(inn))))
bn qn vss v = v(vdda) - v(en) * swing/2 * (1 + tanh(gain*(v(inp)-v(inn))))
rp qp clk_p 50
rn qn clk_n 50

* input and bias loads
cinp inp vss 30f
cinn inn vss 30f
rib  ib_drv vss 15k
.ends aid_cmldrv
