div4 bench: hoarlo_vcobuf, two hoarlo_cmldiv2 and hoarlo_lvlshift over input frequency
* ============================================================================
* div4.sp   Divide-by-4 chain toggle range, currents and duty
* ============================================================================

.param fin   = 1e9
.param vring = 0.36
.param vdrop = 0.37

* ----------------------------------------------------------------------------
* Supplies, one ammeter a block
* ----------------------------------------------------------------------------
vdda     vdda     0        {vdda}
vddd     vddd     0        {vdd}
vamb     vdda     vddab    0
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
xmddrv   ib_drv  ib_drv  0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdcp    ib_cp   ib_cp   0  0  sg13_lv_nmos w=2u l=1u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
cready   ready    0  5f
cvbg     vbg      0  60f
cwibuf   ib_buf   0  45f
cwidv1   ib_div1  0  60f
cwidv2   ib_div2  0  60f
cwilvl   ib_lvl   0  60f

* ----------------------------------------------------------------------------
* Ring output, sine behind the ring stage load
* ----------------------------------------------------------------------------
* The source stands for the last ring stage behind its 360 ohm load, with
* the swing it has at the top band (0.36 V peak to peak, centred 0.37 V
* below vdda at every corner). The sine starts at its peak, so the clock is
* at a rail when the latches leave their initial state.
vsp      srcp     0   sin({vdda - vdrop} {vring / 2} {fin} 0 0 90)
vsn      srcn     0   sin({vdda - vdrop} {-vring / 2} {fin} 0 0 90)
rsp      srcp     vcop     360
rsn      srcn     vcon     360
cwvcp    vcop     0        8f
cwvcn    vcon     0        8f

* ----------------------------------------------------------------------------
* Clock buffer and its driver-side load
* ----------------------------------------------------------------------------
xbuf     vcop  vcon  ib_buf  divp  divn  drvp  drvn  vddab  0  hoarlo_vcobuf
cwdvp    divp     0   15f
cwdvn    divn     0   15f

* replica of the hoarlo_cmldrv input followers, 0.2 mA each
cwdrp    drvp     0   23f
cwdrn    drvn     0   23f
xqr1     vdda  drvp  er1  0  npn13G2 Nx=2 selft=0
xqr2     vdda  drvn  er2  0  npn13G2 Nx=2 selft=0
xrer1    er1   0     0       rppd w=0.5u l=14.7u
xrer2    er2   0     0       rppd w=0.5u l=14.7u
cer1     er1   0     15f
cer2     er2   0     15f

* ----------------------------------------------------------------------------
* Divider chain
* ----------------------------------------------------------------------------
xdiv1    divp  divn  d2p  d2n  ib_div1  vdda1  0  hoarlo_cmldiv2
xdiv2    d2p   d2n   d4p  d4n  ib_div2  vdda2  0  hoarlo_cmldiv2
xlvl     d4p   d4n   ib_lvl  div4_clk  vddal  vdddl  0  hoarlo_lvlshift
cwd2p    d2p      0   8f
cwd2n    d2n      0   8f
cwd4p    d4p      0   8f
cwd4n    d4n      0   8f

* Kicks set each master's state in the first clock period. An .ic on the
* latches makes the transient operating point with hoarlo_bias fail.
ikdiv1   xdiv1.master_qp  0  pulse(0 100u 10p 20p 20p 100p 1)
ikdiv2   xdiv2.master_qp  0  pulse(0 100u 10p 20p 20p 100p 1)

* ----------------------------------------------------------------------------
* Load, hoarlo_div58 clock inputs and wire
* ----------------------------------------------------------------------------
xff1     q1  qb1  div4_clk  qb1  vddd  vddd  0  sg13g2_dfrbp_1
xff2     q2  qb2  div4_clk  qb2  vddd  vddd  0  sg13g2_dfrbp_1
xff3     q3  qb3  div4_clk  qb3  vddd  vddd  0  sg13g2_dfrbp_1
xff4     q4  qb4  div4_clk  qb4  vddd  vddd  0  sg13g2_dfrbp_1
xgate    gclk  div4_clk  0  vddd  0  sg13g2_lgcp_1
cwclk    div4_clk  0  23f

* Tight tolerances, because with ngspice's defaults one Newton iterate after
* an input crossing drove a bias output device to NaN and the run stopped
* with "timestep too small", with trap and with gear.
.option method=trap reltol=1e-4 chgtol=1e-15

* ----------------------------------------------------------------------------
* Frequency sweep
* ----------------------------------------------------------------------------
* Each point settles for 6.3 input periods, then counts rising edges of
* div4_clk from the first one for 22 input periods, where an exact division
* gives 6. The sweep stops at the first point that fails.
.control
set num_threads=1

* The oscillator's top band is at most 5.6 GHz at every corner and crossing
* (vco bench), so exact division is needed to 1.25 times that, 7.0 GHz,
* whatever the corner. A need keyed on the supply took another corner's
* band at the crossings.
let fneed   = 7.0e9

* fixed points up to 7.5 GHz, the sweep stopping at the first that fails
let points  = vector(9)
let points[0]  = 1.0e9
let points[1]  = 2.0e9
let points[2]  = 3.2e9
let points[3]  = 4.0e9
let points[4]  = 5.0e9
let points[5]  = 5.6e9
let points[6]  = 6.3e9
let points[7]  = 7.0e9
let points[8]  = 7.5e9
let npoints = 9
let k = 0

let vh       = @vddd[dc]
let vth      = vh / 2
let fmin     = 0
let fmax     = 0
let ftested  = 0
let idbuf    = -1
let idiv1    = -1
let idiv2    = -1
let ilvla    = -1
let ilvld    = -1
let duty     = -1
let swing1   = -1
let swing2   = -1
let dutymin  = 100
let dutymax  = 0

let const.k = 0
while k < npoints
  let f      = points[k]
  let tp     = 1 / f
  let tw0    = 6.3 * tp
  let tw1    = tw0 + 24 * tp
  let tstop  = tw0 + 27 * tp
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
  * The count starts at the first rising edge after the lead-in and ends 22
  * input periods later, midway between the sixth and seventh edges of an
  * exact division. A fixed window of 24 periods counted 5 edges of an exact
  * division at fast, with edges within 4 ps of both its ends.
  let first  = hnow * (1 - hold) * (tx ge tw0)
  let tstart = vecmin(first * tx + (1 - first) * 1)
  let inwin  = (tx ge tstart) * (tx lt tstart + 22 * tp)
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
    if abs(count - 6) < 0.5
      if abs(ratio - 4) < 0.008
        let pass = 1
      end
    end
  end

  * block currents, time-weighted over the window
  let dt     = tnow - told
  let wcur   = (tnow ge tw0) * (tnow lt tw1) * dt
  let span   = mean(wcur) * length(wcur)
  let iab    = mean(wcur * i(vamb)[1,m]) * length(wcur) / span * 1e3
  let ia1    = mean(wcur * i(vam1)[1,m]) * length(wcur) / span * 1e3
  let ia2    = mean(wcur * i(vam2)[1,m]) * length(wcur) / span * 1e3
  let ial    = mean(wcur * i(vaml)[1,m]) * length(wcur) / span * 1e3
  let idl    = mean(wcur * i(vdml)[1,m]) * length(wcur) / span * 1e3

  * output swing of each divider
  let inw    = (tnow ge tw0) * (tnow lt tw1)
  let s1     = vecmax(inw * v(d2p)[1,m]) - vecmin(inw * v(d2p)[1,m] + (1 - inw) * 9)
  let s2     = vecmax(inw * v(d4p)[1,m]) - vecmin(inw * v(d4p)[1,m] + (1 - inw) * 9)

  let fg     = f / 1e9
  echo "point: fin $&fg GHz, $&count rising edges in 6 output periods, period/tin $&ratio, duty $&dpct %, pass $&pass"

  if pass = 1
    if fmin = 0
      let const.fmin = fg
    end
    let const.fmax = fg
    let const.ftested = f
    if dpct < dutymin
      let const.dutymin = dpct
    end
    if dpct > dutymax
      let const.dutymax = dpct
    end
  end
  if abs(f - 3.2e9) < 1e6
    let const.idbuf = iab
    let const.idiv1 = ia1
    let const.idiv2 = ia2
    let const.ilvla = ial
    let const.ilvld = idl
    let const.duty  = dpct
    let const.swing1 = s1
    let const.swing2 = s2
  end
  let const.k = k + 1
  if pass = 0
    let const.k = npoints
  end
  destroy
end

* exact division at every point up to the need
let allok = 0
if ftested ge fneed * 0.999
  let allok = 1
end
let fneedg = fneed / 1e9

echo "div4_fneed_ghz = $&fneedg"
echo "div4_fmin_ghz = $&fmin"
echo "div4_fmax_ghz = $&fmax"
echo "div4_ok = $&allok"
echo "buf_idd_ma = $&idbuf"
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
