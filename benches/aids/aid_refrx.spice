* ============================================================================
* aid_refrx.spice   Reference receiver bench aid
* ============================================================================
* The threshold is fixed at vth rather than at the mean of the pad signal,
* so the host swing must be centred on it.

.subckt aid_refrx ref_in ref_clk vddd vss vth=0.4 gain=20

rterm ref_in vss 50
bout  out vss v = v(vddd) * 0.5 * (1 + tanh(gain*(v(ref_in)-vth)))
rout  out ref_clk 500
.ends aid_refrx
