* ============================================================================
* aid_vcobuf.spice   CML clock buffer bench aid
* ============================================================================

.subckt aid_vcobuf inp inn ib_buf divp divn drvp drvn vdda vss swing=0.4 gain=10

bdp dp vss v = v(vdda) - swing/2 * (1 - tanh(gain*(v(inp)-v(inn))))
bdn dn vss v = v(vdda) - swing/2 * (1 + tanh(gain*(v(inp)-v(inn))))
rdp dp divp 250
rdn dn divn 250
bqp qp vss v = v(vdda) - swing/2 * (1 - tanh(gain*(v(inp)-v(inn))))
bqn qn vss v = v(vdda) - swing/2 * (1 + tanh(gain*(v(inp)-v(inn))))
rqp qp drvp 250
rqn qn drvn 250

* input and bias loads
cinp inp vss 20f
cinn inn vss 20f
rib  ib_buf vss 15k
.ends aid_vcobuf
