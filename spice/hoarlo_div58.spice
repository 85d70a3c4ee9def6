* ============================================================================
* hoarlo_div58.spice   Divide-by-5 to 8 and counter prescaler
* ============================================================================

.subckt hoarlo_div58 div4_clk mod0 mod1 fb_clk cnt_en cnt_clr cnt_q0 cnt_q1
+ cnt_q2 cnt_q3 vddd vss

* ----------------------------------------------------------------------------
* Modulus counter
* ----------------------------------------------------------------------------
* A 3-bit up-counter runs from its load value 3 - mod to 7 and reloads, so
* every one of the eight states leads into the loop and no reset is needed.
xinv_m0  mod0n    mod0     vddd     vss      sg13g2_inv_1                               ; static input
xinv_m1  mod1n    mod1     vddd     vss      sg13g2_inv_1                               ; static input

xtc      tc       q0       q1       q2       vddd     vss      sg13g2_and3_1            ; terminal count, state 7
xmux0    d0       q0n      mod0n    tc       vddd     vss      sg13g2_mux2_1            ; load or toggle
xxor1    x01      q1       q0       vddd     vss      sg13g2_xor2_1                     ; increment
xmux1    d1       x01      mod1n    tc       vddd     vss      sg13g2_mux2_1            ; load or increment
* bit 2 clears on its own at 7, so it needs no load path
xand01   a01      q1       q0       vddd     vss      sg13g2_and2_1                     ; carry
xxor2    d2       q2       a01      vddd     vss      sg13g2_xor2_1                     ; increment

xff0     q0       q0n      div4_clk d0       vddd     vddd     vss      sg13g2_dfrbp_1  ; no reset, every state counts
xff1     q1       q1n      div4_clk d1       vddd     vddd     vss      sg13g2_dfrbp_1  ; no reset, every state counts
xff2     q2       q2n      div4_clk d2       vddd     vddd     vss      sg13g2_dfrbp_1  ; no reset, every state counts

* ----------------------------------------------------------------------------
* Output, high in states 5 to 7
* ----------------------------------------------------------------------------
* States 5, 6 and 7 follow each other for every modulus, so fb_clk is high
* for three periods and low for M - 3 even across a modulus change.
xfbn     fbn      q1       q0       q2       vddd     vss      sg13g2_o21ai_1           ; states 5 to 7, inverted
xff_fb   fb_q     fb_clk   div4_clk fbn      vddd     vddd     vss      sg13g2_dfrbp_1  ; retime on div4_clk
* wire estimate, route to the phase detector
cw_fb    fb_clk vss 10f

* ----------------------------------------------------------------------------
* Counter prescaler
* ----------------------------------------------------------------------------
xgate    gclk     div4_clk cnt_en   vddd     vss      sg13g2_lgcp_1                     ; latch and AND, glitch-free
xinv_clr clrn     cnt_clr  vddd     vss      sg13g2_inv_1                               ; asynchronous clear

xcnt0    cnt_q0   p0n      gclk     p0n      clrn     vddd     vss      sg13g2_dfrbp_1  ; toggles on gated clock
xcnt1    cnt_q1   p1n      p0n      p1n      clrn     vddd     vss      sg13g2_dfrbp_1  ; ripple
xcnt2    cnt_q2   p2n      p1n      p2n      clrn     vddd     vss      sg13g2_dfrbp_1  ; ripple
xcnt3    cnt_q3   p3n      p2n      p3n      clrn     vddd     vss      sg13g2_dfrbp_1  ; ripple, count-domain clock

.ends hoarlo_div58

