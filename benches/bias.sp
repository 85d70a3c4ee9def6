hoarlo_bias start-up, outputs and vdda monitor
* ============================================================================
* bias.sp   Bias start-up, output currents and ready threshold
* ============================================================================

.param vtop = {vdda - 0.6}

* ----------------------------------------------------------------------------
* Copy A, vdda first, then vddd and pll_en
* ----------------------------------------------------------------------------
* after start-up vdda falls slowly to 1.9 V and rises again, so ready
* shows both thresholds
vsa_a    vdda_a  0  PWL(0 0 1u {vdda} 9.5u {vdda} 29.5u 1.9 49.5u {vdda})
vsd_a    vddd_a  0  PWL(0 0 2u 0 3u {vdd})
ven_a    src_a   0  PWL(0 0 3.5u 0 3.501u {vdd})
xbuf_a   en_a    src_a vddd_a 0 sg13g2_buf_1

xdut_a   en_a rdy_a vbg_a a1 a2 a3 a4 a5 a6 a7 vdda_a vddd_a 0 hoarlo_bias
vm_a1    a1 la1 0
vm_a2    a2 la2 0
vm_a3    a3 la3 0
vm_a4    a4 la4 0
vm_a5    a5 la5 0
vm_a6    a6 la6 0
vm_a7    a7 la7 0
* receiving diodes, self-heating off as in the cells
xq_a1    la1 la1 0 0 npn13G2 selft=0
xq_a2    la2 la2 0 0 npn13G2 selft=0
xq_a3    la3 la3 0 0 npn13G2 selft=0
xq_a4    la4 la4 0 0 npn13G2 selft=0
xq_a5    la5 la5 0 0 npn13G2 selft=0
xq_a6    la6 la6 0 0 npn13G2 selft=0
xq_a7    la7 la7 0 0 npn13G2 selft=0
xff_a    qa qna rdy_a 0 vddd_a vddd_a 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Copy B, vddd and pll_en first, then vdda
* ----------------------------------------------------------------------------
vsa_b    vdda_b  0  PWL(0 0 2u 0 3u {vdda})
vsd_b    vddd_b  0  PWL(0 0 1u {vdd})
ven_b    src_b   0  PWL(0 0 1.5u 0 1.501u {vdd})
xbuf_b   en_b    src_b vddd_b 0 sg13g2_buf_1

xdut_b   en_b rdy_b vbg_b lb1 lb2 lb3 lb4 lb5 lb6 lb7 vdda_b vddd_b 0 hoarlo_bias
xq_b1    lb1 lb1 0 0 npn13G2 selft=0
xq_b2    lb2 lb2 0 0 npn13G2 selft=0
xq_b3    lb3 lb3 0 0 npn13G2 selft=0
xq_b4    lb4 lb4 0 0 npn13G2 selft=0
xq_b5    lb5 lb5 0 0 npn13G2 selft=0
xq_b6    lb6 lb6 0 0 npn13G2 selft=0
xq_b7    lb7 lb7 0 0 npn13G2 selft=0
xff_b    qb qnb rdy_b 0 vddd_b vddd_b 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Copy C, ib_cp held at 0.5 V and then at vdda - 0.6 V
* ----------------------------------------------------------------------------
vsa_c    vdda_c  0  PWL(0 0 1u {vdda})
vsd_c    vddd_c  0  PWL(0 0 1u {vdd})
ven_c    src_c   0  PWL(0 0 1.5u 0 1.501u {vdd})
xbuf_c   en_c    src_c vddd_c 0 sg13g2_buf_1

xdut_c   en_c rdy_c vbg_c lc1 lc2 lc3 lc4 lc5 lc6 c7 vdda_c vddd_c 0 hoarlo_bias
xq_c1    lc1 lc1 0 0 npn13G2 selft=0
xq_c2    lc2 lc2 0 0 npn13G2 selft=0
xq_c3    lc3 lc3 0 0 npn13G2 selft=0
xq_c4    lc4 lc4 0 0 npn13G2 selft=0
xq_c5    lc5 lc5 0 0 npn13G2 selft=0
xq_c6    lc6 lc6 0 0 npn13G2 selft=0
vforce   c7 0 PWL(0 0.5 20u 0.5 21u {vtop})

* With gear and the default tolerances, 3 of 30 mismatch samples stopped
* with timestep too small while a core started on a vdda ramp or at the
* monitor's trip. This is the div4 bench's setting, and every sample runs.
.option method=trap reltol=1e-4 chgtol=1e-15
.control
set num_threads=1
let kick_fall_mv = 0
let kick_rise_mv = 0
let ramp_vbg_mv  = 0
* The 20 ns step limit costs a third of 5 ns, and the trips still take
* short steps. The kicks then read lower, about 0.5 mV against 2 mV.
tran 5n 50u 0 20n

* A transient that stopped early leaves vectors that would read as a pass
let t_end = time[length(time) - 1]
if t_end lt 49.9u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

* ----------------------------------------------------------------------------
* vbg kick at the two ready trips, on the simulator's own time points
* ----------------------------------------------------------------------------
* Largest move of vbg from its value before the trip. ready falls a few ns
* after the comparator, and rises about 0.3 us after it, so the rising
* window opens 0.5 us ahead. The ramp itself moves vbg by about 0.1 mV there.
let half = v(vddd_a)[length(time) - 1] / 2
let t_drop = vecmin(time + (v(rdy_a) gt half) + (time lt 9.5u))
let t_back = vecmin(time + (v(rdy_a) lt half) + (time lt t_drop))
if (t_drop lt 29.5u) * (t_back lt 49.5u)
  let in_fall = (time ge t_drop - 50n) * (time le t_drop + 300n)
  let in_rise = (time ge t_back - 500n) * (time le t_back + 300n)
  let base_fall = vecmax(v(vbg_a) * (time eq vecmax(time * (time le t_drop - 50n))))
  let base_rise = vecmax(v(vbg_a) * (time eq vecmax(time * (time le t_back - 500n))))
  let const.kick_fall_mv = vecmax(abs(v(vbg_a) - base_fall) * in_fall) * 1e3
  let const.kick_rise_mv = vecmax(abs(v(vbg_a) - base_rise) * in_rise) * 1e3
  let const.ramp_vbg_mv  = (base_fall - vecmax(v(vbg_a) * (time eq vecmax(time * (time le 9.5u))))) * 1e3
end

linearize v(en_a) v(rdy_a) v(rdy_b) v(rdy_c) v(vdda_a) v(vddd_a) v(vbg_a) i(vm_a1) i(vm_a2) i(vm_a3) i(vm_a4) i(vm_a5) i(vm_a6) i(vm_a7) i(vsa_a) i(vsd_a) i(vforce)
let step = time[1] - time[0]
let last = length(time) - 1
let vhalf = v(vddd_a)[last] / 2

* ----------------------------------------------------------------------------
* ready up at the corner supply, every copy
* ----------------------------------------------------------------------------
let at = floor(9u / step)
let ready_low = (v(rdy_a)[at] lt vhalf) + (v(rdy_b)[at] lt vhalf) + (v(rdy_c)[at] lt vhalf)

* ----------------------------------------------------------------------------
* Start-up in both supply orders
* ----------------------------------------------------------------------------
* first sample past the level, good to one 5 ns step
let t_en_a  = vecmin(time + (v(en_a) lt vhalf))
let t_rdy_a = vecmin(time + (v(rdy_a) lt vhalf))
let t_rdy_b = vecmin(time + (v(rdy_b) lt vhalf))
* copy B is valid once vdda ends its ramp at 3 us
let ready_delay_vdda_first_us = (t_rdy_a - max(t_en_a, 3u)) * 1e6
let ready_delay_vddd_first_us = (t_rdy_b - 3u) * 1e6

* ----------------------------------------------------------------------------
* Disabled state, 3.2 to 3.4 us
* ----------------------------------------------------------------------------
let from = floor(3.2u / step)
let to   = floor(3.4u / step)
let ib_off_ua   = max(vecmax(abs(i(vm_a1)[from,to])), vecmax(abs(i(vm_a7)[from,to]))) * 1e6
let idda_off_ua = -mean(i(vsa_a)[from,to]) * 1e6

* ----------------------------------------------------------------------------
* Running, 8 to 9 us
* ----------------------------------------------------------------------------
let from = floor(8u / step)
let to   = floor(9u / step)
let vbg_v = mean(v(vbg_a)[from,to])
let ib = vector(7)
let ib[0] = mean(i(vm_a1)[from,to])
let ib[1] = mean(i(vm_a2)[from,to])
let ib[2] = mean(i(vm_a3)[from,to])
let ib[3] = mean(i(vm_a4)[from,to])
let ib[4] = mean(i(vm_a5)[from,to])
let ib[5] = mean(i(vm_a6)[from,to])
let ib[6] = mean(i(vm_a7)[from,to])
let ib_mean_ua    = mean(ib) * 1e6
let ib_spread_pct = (vecmax(ib) - vecmin(ib)) / mean(ib) * 100
let idda_ua = -mean(i(vsa_a)[from,to]) * 1e6
let iddd_ua = -mean(i(vsd_a)[from,to]) * 1e6

* ----------------------------------------------------------------------------
* Compliance of copy C against the diode-loaded output
* ----------------------------------------------------------------------------
let i_low  = mean(i(vforce)[floor(15u / step),floor(20u / step)])
let i_high = mean(i(vforce)[floor(40u / step),floor(45u / step)])
let dev_low  = abs(i_low  - ib[6]) / ib[6] * 100
let dev_high = abs(i_high - ib[6]) / ib[6] * 100
let ib_compliance_pct = max(dev_low, dev_high)

* ----------------------------------------------------------------------------
* vdda thresholds of ready, slow ramp from 9.5 us
* ----------------------------------------------------------------------------
let t_fall = vecmin(time + (v(rdy_a) gt vhalf) + (time lt 9.5u))
let t_rise = vecmin(time + (v(rdy_a) lt vhalf) + (time lt t_fall))
let ready_vdda_v      = vecmax(v(vdda_a) * (time eq t_fall))
let ready_vdda_rise_v = vecmax(v(vdda_a) * (time eq t_rise))
let ramp_ok = (t_fall lt 29.5u) * (t_rise lt 49.5u)

* A run in which any copy's ready stays low prints ready_low alone, because
* its delays, thresholds and kicks have no meaning.
echo "ready_low = $&ready_low"
if ready_low
  quit 0
end
echo "ready_delay_vdda_first_us = $&ready_delay_vdda_first_us"
echo "ready_delay_vddd_first_us = $&ready_delay_vddd_first_us"
echo "vbg_v = $&vbg_v"
echo "ib_mean_ua = $&ib_mean_ua"
echo "ib_spread_pct = $&ib_spread_pct"
echo "ib_compliance_pct = $&ib_compliance_pct"
echo "ib_off_ua = $&ib_off_ua"
echo "idda_ua = $&idda_ua"
echo "idda_off_ua = $&idda_off_ua"
echo "iddd_ua = $&iddd_ua"
if ramp_ok
  echo "ready_vdda_v = $&ready_vdda_v"
  echo "ready_vdda_rise_v = $&ready_vdda_rise_v"
  echo "kick_fall_mv = $&kick_fall_mv"
  echo "kick_rise_mv = $&kick_rise_mv"
  let kick_mv = max(kick_fall_mv, kick_rise_mv)
  echo "kick_mv = $&kick_mv"
  echo "ramp_vbg_mv = $&ramp_vbg_mv"
end
.endc
.end
