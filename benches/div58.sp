hoarlo_div58 modulus, duty, runt and prescaler
* ============================================================================
* div58.sp   Divide-by-5 to 8 ratio, duty, runt pulses and prescaler
* ============================================================================

.param fclk  = 0.8G
.param tper  = {1 / fclk}
.param tedge = {0.08 * tper}
.param tmod  = 20p
.param seg   = 20

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* the block has its own supply source, so its current is read alone
vdd      vddd    0 {vdd}
vbench   vbench  0 {vdd}
vclk     clk_src 0 PULSE(0 {vdd} {0.25 * tper} {tedge} {tedge} {0.5 * tper - tedge} {tper})
xdrv1    clk_b    clk_src vbench 0 sg13g2_inv_1
xdrv2    div4_clk clk_b   vbench 0 sg13g2_inv_4

* ----------------------------------------------------------------------------
* Modulus sequence, seg periods each: 5 8 6 7 5
* ----------------------------------------------------------------------------
* changes fall 0.37 period after a clock edge, unrelated to the divider phase
vm0 m0_src 0 PWL(0 0 {(seg + 0.37) * tper} 0 {(seg + 0.37) * tper + tmod} {vdd}
+ {(3 * seg + 0.37) * tper} {vdd} {(3 * seg + 0.37) * tper + tmod} 0)
vm1 m1_src 0 PWL(0 0 {(seg + 0.37) * tper} 0 {(seg + 0.37) * tper + tmod} {vdd}
+ {(2 * seg + 0.37) * tper} {vdd} {(2 * seg + 0.37) * tper + tmod} 0
+ {(3 * seg + 0.37) * tper} 0 {(3 * seg + 0.37) * tper + tmod} {vdd}
+ {(4 * seg + 0.37) * tper} {vdd} {(4 * seg + 0.37) * tper + tmod} 0)
xbm0     mod0 m0_src vbench 0 sg13g2_buf_1
xbm1     mod1 m1_src vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Prescaler stimulus, clear at 2 periods, gate open 10.3 to 47.6
* ----------------------------------------------------------------------------
vclr clr_src 0 PWL(0 0 {2 * tper} 0 {2 * tper + tmod} {vdd} {4 * tper} {vdd} {4 * tper + tmod} 0)
ven  en_src  0 PWL(0 0 {10.3 * tper} 0 {10.3 * tper + tmod} {vdd} {47.6 * tper} {vdd} {47.6 * tper + tmod} 0)
xbclr    cnt_clr clr_src vbench 0 sg13g2_buf_1
xben     cnt_en  en_src  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
xdut div4_clk mod0 mod1 fb_clk cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3
+    vddd 0 hoarlo_div58

* phase detector input and logic inputs, one kit cell each
xpfd     pq pqn fb_clk 0 vbench vbench 0 sg13g2_dfrbp_1
xl0      l0 cnt_q0 vbench 0 sg13g2_inv_1
xl1      l1 cnt_q1 vbench 0 sg13g2_inv_1
xl2      l2 cnt_q2 vbench 0 sg13g2_inv_1
xl3      l3 l3 cnt_q3 0 vbench vbench 0 sg13g2_dfrbp_1

.option method=gear
.control
set num_threads=1

* ----------------------------------------------------------------------------
* One run over all five segments
* ----------------------------------------------------------------------------
let fc = 0.8e9
let tp = 1 / fc
let tstep = tp / 50
let seglen = 20
let tstop = (4 * seglen + 8) * tp
tran $&tstep $&tstop
linearize v(vddd) v(div4_clk) v(fb_clk) v(xdut.gclk) v(cnt_q0) v(cnt_q1) v(cnt_q2) v(cnt_q3) i(vdd)

let n = length(time)
let vh = v(vddd)[0] / 2
let tt = time[1,n-1]
let bf = v(fb_clk) gt vh
let df = bf[1,n-1] - bf[0,n-2]
let hi = bf[1,n-1]
let b4 = v(div4_clk) gt vh
let r4 = (b4[1,n-1] - b4[0,n-2]) gt 0.5

* ratio and duty in each segment, after 8 periods of settling
let ratio = vector(4) * 0
let duty = vector(4) * 0
let seg = 0
while seg < 4
  let s0 = (seglen * seg + 8) * tp
  let e0 = (seglen * seg + seglen) * tp
  let t1 = vecmin(tt + 10 * ((df lt 0.5) + (tt lt s0)))
  let t2 = vecmax(tt * (df gt 0.5) * (tt lt e0))
  let win = (tt gt t1) * (tt le t2)
  let nfb = mean((df gt 0.5) * win) * length(win)
  let n4 = mean(r4 * win) * length(win)
  if nfb > 0.5
    let ratio[seg] = n4 / nfb
    let duty[seg] = mean(hi * win) / mean(win) * 100
  end
  let seg = seg + 1
end
let r5 = ratio[0]
let r8 = ratio[1]
let r6 = ratio[2]
let r7 = ratio[3]
let d5 = duty[0]
let d8 = duty[1]
let d6 = duty[2]
let d7 = duty[3]

* ----------------------------------------------------------------------------
* Shortest fb_clk pulse after settling, edge by edge
* ----------------------------------------------------------------------------
* A modulus of 8 or less gives at least two edges every 8 periods, which
* catches a stuck output.
let tprev = 8 * tp
let tlast = 0
let wmin = 1
let edges = 0
while edges < 200
  let tnext = vecmin(tt + 10 * ((df eq 0) + (tt le tprev)))
  if tnext > 1
    break
  end
  if tlast > 0
    let wmin = min(wmin, tnext - tlast)
  end
  let tlast = tnext
  let tprev = tnext
  let edges = edges + 1
end
let edges_min = 2 * floor((4 * seglen) / 8)
let runt_ok = (wmin gt 0.95 * tp) * (edges ge edges_min)
let fb_min_pulse_ns = wmin * 1e9

* ----------------------------------------------------------------------------
* Prescaler, gated edges against the bits read once the gate has closed
* ----------------------------------------------------------------------------
let bg = v(xdut.gclk) gt vh
let rg = (bg[1,n-1] - bg[0,n-2]) gt 0.5
let gated = mean(rg) * length(rg)
let kr = floor(55 * tp / tstep)
let kc = floor(9 * tp / tstep)
let word = (v(cnt_q0)[kr] gt vh) + 2 * (v(cnt_q1)[kr] gt vh) + 4 * (v(cnt_q2)[kr] gt vh) + 8 * (v(cnt_q3)[kr] gt vh)
let cleared = (v(cnt_q0)[kc] lt vh) * (v(cnt_q1)[kc] lt vh) * (v(cnt_q2)[kc] lt vh) * (v(cnt_q3)[kc] lt vh)
let wrapped = gated - 16 * floor(gated / 16)
let prescaler_ok = (abs(wrapped - word) lt 0.5) * cleared * (gated gt 16)

let iddd_ua = -mean(i(vdd)) * 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "div_m5 = $&r5"
echo "div_m6 = $&r6"
echo "div_m7 = $&r7"
echo "div_m8 = $&r8"
echo "duty_m5_pct = $&d5"
echo "duty_m6_pct = $&d6"
echo "duty_m7_pct = $&d7"
echo "duty_m8_pct = $&d8"
echo "runt_ok = $&runt_ok"
echo "fb_min_pulse_ns = $&fb_min_pulse_ns"
echo "fb_edges = $&edges"
echo "prescaler_ok = $&prescaler_ok"
echo "prescaler_edges = $&gated"
echo "prescaler_word = $&word"
echo "iddd_ua = $&iddd_ua"
.endc
.end
