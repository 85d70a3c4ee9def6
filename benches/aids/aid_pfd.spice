* ============================================================================
* aid_pfd.spice   Tristate phase-frequency detector bench aid
* ============================================================================
* Event-driven flip-flops. The input bridges sample at accepted time points,
* so an edge can arrive late by up to one time step.

.subckt aid_pfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd vss resetdelay=250p

* bridges in
ain [ref_clk fb_clk pfd_en vddd] [dref dfb den done] aid_pfd_adc

* flip-flops and reset
aup done dref null rst qup nup aid_pfd_dff
adn done dfb  null rst qdn ndn aid_pfd_dff
aboth [qup qdn] both aid_pfd_and
aoff  den off aid_pfd_inv
arst  [both off] rst aid_pfd_or

* bridges out
aout [qup qdn] [up dn] aid_pfd_dac
rwide pfd_wide vss 10k
cguard guard_en vss 2f

.model aid_pfd_adc adc_bridge(in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1e-12 fall_delay=1e-12)
.model aid_pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model aid_pfd_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1e-12 fall_delay=1e-12)
.model aid_pfd_and d_and(rise_delay={resetdelay} fall_delay=30p)
.model aid_pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model aid_pfd_or  d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends aid_pfd
