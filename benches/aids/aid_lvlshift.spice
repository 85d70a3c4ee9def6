* ============================================================================
* aid_lvlshift.spice   CML to CMOS level shifter bench aid
* ============================================================================

.subckt aid_lvlshift inp inn ib_lvl div4_clk vdda vddd vss gain=20

bout out vss v = v(vddd) * 0.5 * (1 + tanh(gain*(v(inp)-v(inn))))
rout out div4_clk 500

* input and bias loads
cinp inp vss 10f
cinn inn vss 10f
rib  ib_lvl vss 15k
.ends aid_lvlshift
