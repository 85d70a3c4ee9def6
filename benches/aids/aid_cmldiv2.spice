* ============================================================================
* aid_cmldiv2.spice   Master-slave CML divide-by-2 bench aid
* ============================================================================
* Each latch state x moves towards tanh(gain*input) while its clock is high
* and regenerates towards tanh(gain*x) while it is low, with time constant
* rlatch*clatch. The slave's state is the output. The master carries a small
* offset so that the divider leaves its metastable operating point.

.subckt aid_cmldiv2 inp inn outp outn ib_div vdda vss
+ swing=0.4 gain=3 clock=20 rlatch=1k clatch=15f

* master tracks while the clock is high
bmaster vss master i = (0.5*(1+tanh(clock*(v(inp)-v(inn)))) * tanh(-gain*v(slave))
+                    + 0.5*(1-tanh(clock*(v(inp)-v(inn)))) * tanh(gain*v(master)) + 0.02 - v(master)) / rlatch
cmaster master vss clatch

* slave tracks while the clock is low
bslave vss slave i = (0.5*(1-tanh(clock*(v(inp)-v(inn)))) * tanh(gain*v(master))
+                   + 0.5*(1+tanh(clock*(v(inp)-v(inn)))) * tanh(gain*v(slave)) - v(slave)) / rlatch
cslave slave vss clatch

* CML-like outputs
bp qp vss v = v(vdda) - swing/2 * (1 - v(slave))
bn qn vss v = v(vdda) - swing/2 * (1 + v(slave))
rp qp outp 250
rn qn outn 250

* input and bias loads
cinp inp vss 15f
cinn inn vss 15f
rib  ib_div vss 15k
.ends aid_cmldiv2
