* ============================================================================
* aid_vcodiv.spice   Phase-domain oscillator and divider chain bench aid
* ============================================================================
* Stands in for the oscillator, clock buffer, both divide-by-2 stages, level
* shifter, divide-by-M and driver together. The phase node counts oscillator
* cycles, and div4_clk and fb_clk rise where the phase crosses a multiple of
* 4 and 4*M cycles, so no gigahertz waveform limits the time step. clk_p and
* clk_n rest at vdda. div4on=0 holds div4_clk low for runs in which it drives
* only its wire, so that its edges do not hold the time step down. fzero and
* kvco are fitted at vdda = vsupply, and kpush (Hz/V) moves the frequency with
* vdda from there.

.subckt aid_vcodiv vctrl band0 band1 band2 band3 band4 vco_en mod0 mod1
+ ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv div4_clk fb_clk
+ cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3 drv_en clk_p clk_n vdda vddd vss
+ fzero=4.1e9 cunit=0.053 kvco=250e6 vmid=1.25 vsupply=2.5 kpush=0 fmin=0.2e9 sharp=30 div4on=1

* band code, modulus and frequency
bcode code vss v = u(v(band0)-0.6) + 2*u(v(band1)-0.6) + 4*u(v(band2)-0.6)
+                 + 8*u(v(band3)-0.6) + 16*u(v(band4)-0.6)
bmod  modulus vss v = 5 + u(v(mod0)-0.6) + 2*u(v(mod1)-0.6)
bfreq freq vss v = u(v(vco_en)-0.6)
+                 * max(fmin, fzero/(1+cunit*v(code)) + kvco*(v(vctrl)-vmid)
+                             + kpush*(v(vdda)-vsupply)) * 1e-9

* phase in oscillator cycles
bphase vss phase i = time > 0 ? 1e9 * v(freq) : 0
cphase phase vss 1
rphase phase vss 1e15

* divided clocks
bdiv4 d4 vss v = div4on * v(vddd) * 0.5 * (1 + tanh(sharp*sin(2*pi*v(phase)/4)))
bfb   fb vss v = v(vddd) * 0.5 * (1 + tanh(sharp*sin(2*pi*v(phase)/(4*v(modulus)))))
rdiv4 d4 div4_clk 200
rfb   fb fb_clk 200

* static outputs
rq0  cnt_q0 vss 100k
rq1  cnt_q1 vss 100k
rq2  cnt_q2 vss 100k
rq3  cnt_q3 vss 100k
rclp vdda clk_p 5k
rcln vdda clk_n 5k

* bias and control loads
rvco ib_vco  vss 15k
rbuf ib_buf  vss 15k
rdv1 ib_div1 vss 15k
rdv2 ib_div2 vss 15k
rlvl ib_lvl  vss 15k
rdrv ib_drv  vss 15k
cvctrl vctrl vss 50f
.ends aid_vcodiv
