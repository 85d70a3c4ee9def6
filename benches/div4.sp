div4 bench: two hoarlo_cmldiv2 and hoarlo_lvlshift over input frequency
* ============================================================================
* div4.sp   Divide-by-4 chain toggle range, currents and duty
* ============================================================================

.param fin   = 1e9
.param per   = {1/fin}
.param edge  = {0.15/fin}
.param swing = 0.4

* ----------------------------------------------------------------------------
* Supplies, one ammeter a block
* ----------------------------------------------------------------------------
vdda     vdda     0        {vdda}
vddd     vddd     0        {vdd}
vam1     vdda     vdda1    0
vam2     vdda     vdda2    0
vaml     vdda     vddal    0
vdml     vddd     vdddl    0

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------
xbias    vddd  ready  vbg  ib_vco  ib_buf  ib_div1  ib_div2  ib_lvl  ib_drv  ib_cp
+        vdda  vddd  0  hoarlo_bias
* diode loads on the outputs that this bench does not use
xmdvco   ib_vco  ib_vco  0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdbuf   ib_buf  ib_buf  0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmddrv   ib_drv  ib_drv  0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdcp    ib_cp   ib_cp   0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
cready   ready   0  5f
cvbg     vbg     0  5f

* ----------------------------------------------------------------------------
* CML clock source behind 50 ohm
* ----------------------------------------------------------------------------
vsp      srcp     0   pulse({vdda-swing} {vdda} 0 {edge} {edge} {per/2-edge} {per})
vsn      srcn     0   pulse({vdda} {vdda-swing} 0 {edge} {edge} {per/2-edge} {per})
rsp      srcp     divp     50
rsn      srcn     divn     50
cwp      divp     0        10f
cwn      divn     0        10f

* ----------------------------------------------------------------------------
* Divider chain
* ----------------------------------------------------------------------------
xdiv1    divp  divn  d2p  d2n  ib_div1  vdda1  0  hoarlo_cmldiv2
xdiv2    d2p   d2n   d4p  d4n  ib_div2  vdda2  0  hoarlo_cmldiv2
xlvl     d4p   d4n   ib_lvl  div4_clk  vddal  vdddl  0  hoarlo_lvlshift

* ----------------------------------------------------------------------------
* Load, hoarlo_div58 input flip-flops
* ----------------------------------------------------------------------------
xff1     q1  qb1  div4_clk  qb1  vddd  vddd  0  sg13g2_dfrbp_1
xff2     q2  qb2  div4_clk  qb2  vddd  vddd  0  sg13g2_dfrbp_1
xff3     q3  qb3  div4_clk  qb3  vddd  vddd  0  sg13g2_dfrbp_1
xff4     q4  qb4  div4_clk  qb4  vddd  vddd  0  sg13g2_dfrbp_1
cwclk    div4_clk  0  5f

.option method=trap

* ----------------------------------------------------------------------------
* Frequency sweep
* ----------------------------------------------------------------------------
* Each point settles for 48 input periods, then counts rising edges of
* div4_clk over exactly 64 input periods (16 output periods).
.control
set num_threads=1

let points  = vector(12)
let points[0] = 1.0e9
let points[1] = 1.5e9
let points[2] = 2.0e9
let points[3] = 2.4e9
let points[4] = 2.8e9
let points[5] = 3.2e9
let points[6] = 4.1e9
let points[7] = 5.125e9
let points[8] = 5.5e9
let points[9] = 6.0e9
let points[10] = 7.0e9
let points[11] = 8.0e9
let npoints  = length(points)
let fneed    = 5.125e9

let vh       = @vddd[dc]
let vth      = vh / 2

let fmin     = 0
let fmax     = 0
let allok    = 1
let done     = 0
let idiv1    = -1
let idiv2    = -1
let ilvla    = -1
let ilvld    = -1
let duty     = -1
let swing1   = -1
let swing2   = -1
let dutymin  = 100
let dutymax  = 0

let k = 0
while k < npoints
  let f      = points[k]
  let tp     = 1 / f
  let tw0    = 48.3 * tp
  let tw1    = tw0 + 64 * tp
  let tstop  = tw1 + 2 * tp
  let tstep  = tp / 50
  alterparam fin = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep

  * rising and falling crossings of div4_clk, linearly interpolated
  let n      = length(time)
  let m      = n - 1
  let m2     = n - 2
  let tnow   = time[1,m]
  let told   = time[0,m2]
  let cnow   = v(div4_clk)[1,m]
  let cold   = v(div4_clk)[0,m2]
  let hnow   = cnow gt vth
  let hold   = cold gt vth
  let tx     = told + (vth - cold) * (tnow - told) / (cnow - cold + 1e-30)
  let inwin  = (tx ge tw0) * (tx lt tw1)
  let rise   = hnow * (1 - hold) * inwin
  let fall   = (1 - hnow) * hold
  let count  = mean(rise) * length(rise)

  let pass   = 0
  let ratio  = 0
  let dpct   = -1
  if count > 2
    let tfirst = vecmin(rise * tx + (1 - rise) * 1)
    let tlast  = vecmax(rise * tx)
    let cycles = count - 1
    let tout   = (tlast - tfirst) / cycles
    let ratio  = tout * f
    let inper  = (tx gt tfirst) * (tx lt tlast)
    let sumf   = mean(fall * inper * tx) * length(tx)
    let sumr   = mean(rise * tx) * length(tx) - tlast
    let dpct   = 100 * (sumf - sumr) / (cycles * tout)
    if abs(count - 16) < 0.5
      if abs(ratio - 4) < 0.008
        let pass = 1
      end
    end
  end

  * block currents, time-weighted over the window
  let dt     = tnow - told
  let wcur   = (tnow ge tw0) * (tnow lt tw1) * dt
  let span   = mean(wcur) * length(wcur)
  let ia1    = mean(wcur * i(vam1)[1,m]) * length(wcur) / span * 1e3
  let ia2    = mean(wcur * i(vam2)[1,m]) * length(wcur) / span * 1e3
  let ial    = mean(wcur * i(vaml)[1,m]) * length(wcur) / span * 1e3
  let idl    = mean(wcur * i(vdml)[1,m]) * length(wcur) / span * 1e3

  * output swing of each divider
  let inw    = (tnow ge tw0) * (tnow lt tw1)
  let s1     = vecmax(inw * v(d2p)[1,m]) - vecmin(inw * v(d2p)[1,m] + (1 - inw) * 9)
  let s2     = vecmax(inw * v(d4p)[1,m]) - vecmin(inw * v(d4p)[1,m] + (1 - inw) * 9)

  let fg     = f / 1e9
  echo "point: fin $&fg GHz, $&count rising edges in 16 output periods, period/tin $&ratio, duty $&dpct %, pass $&pass"

  if pass = 1
    if fmin = 0
      let fmin = fg
    end
    let fmax = fg
    if dpct < dutymin
      let dutymin = dpct
    end
    if dpct > dutymax
      let dutymax = dpct
    end
  else
    if f le fneed
      let allok = 0
    end
  end
  if abs(f - 3.2e9) < 1e6
    let idiv1 = ia1
    let idiv2 = ia2
    let ilvla = ial
    let ilvld = idl
    let duty  = dpct
    let swing1 = s1
    let swing2 = s2
  end
  let done = done + 1
  destroy
  let k = k + 1
end

if done < npoints
  let allok = 0
end

echo "div4_fmin_ghz = $&fmin"
echo "div4_fmax_ghz = $&fmax"
echo "div4_ok = $&allok"
echo "div1_idd_ma = $&idiv1"
echo "div2_idd_ma = $&idiv2"
echo "lvl_idda_ma = $&ilvla"
echo "lvl_iddd_ma = $&ilvld"
echo "div4_duty_pct = $&duty"
echo "div1_swing_v = $&swing1"
echo "div2_swing_v = $&swing2"
echo "div4_duty_min_pct = $&dutymin"
echo "div4_duty_max_pct = $&dutymax"
.endc

.end
