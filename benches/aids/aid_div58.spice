* ============================================================================
* aid_div58.spice   Divide-by-5 to 8 and prescaler bench aid
* ============================================================================
* Event-driven, so fb_clk follows the div4_clk edge that the input bridge sees
* at the next accepted time point.

.subckt aid_div58 div4_clk mod0 mod1 fb_clk cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3
+ vddd vss retime=120p

* bridges in
ain [div4_clk mod0 mod1 cnt_en cnt_clr vddd] [clock m0 m1 en clr one] aid_div58_adc

* four moduli and the select
af5 clock f5 aid_div58_by5
af6 clock f6 aid_div58_by6
af7 clock f7 aid_div58_by7
af8 clock f8 aid_div58_by8
an0 m0 nm0 aid_div58_inv
an1 m1 nm1 aid_div58_inv
as5 [nm1 nm0 f5] s5 aid_div58_and
as6 [nm1 m0 f6]  s6 aid_div58_and
as7 [m1 nm0 f7]  s7 aid_div58_and
as8 [m1 m0 f8]   s8 aid_div58_and
asel [s5 s6 s7 s8] fb aid_div58_or

* gated ripple prescaler
agate [en clock] count aid_div58_and
aq0 one count null clr q0 nq0 aid_div58_tff
aq1 one nq0   null clr q1 nq1 aid_div58_tff
aq2 one nq1   null clr q2 nq2 aid_div58_tff
aq3 one nq2   null clr q3 nq3 aid_div58_tff

* bridges out
aout [fb q0 q1 q2 q3] [fb_clk cnt_q0 cnt_q1 cnt_q2 cnt_q3] aid_div58_dac

.model aid_div58_adc adc_bridge(in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1e-12 fall_delay=1e-12)
.model aid_div58_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model aid_div58_by5 d_fdiv(div_factor=5 high_cycles=2 rise_delay={retime} fall_delay={retime})
.model aid_div58_by6 d_fdiv(div_factor=6 high_cycles=3 rise_delay={retime} fall_delay={retime})
.model aid_div58_by7 d_fdiv(div_factor=7 high_cycles=3 rise_delay={retime} fall_delay={retime})
.model aid_div58_by8 d_fdiv(div_factor=8 high_cycles=4 rise_delay={retime} fall_delay={retime})
.model aid_div58_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model aid_div58_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model aid_div58_or  d_or(rise_delay=1e-12 fall_delay=1e-12)
.model aid_div58_tff d_tff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1e-12 fall_delay=1e-12)
.ends aid_div58
