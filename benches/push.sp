hoarlo push: oscillator supply pushing at the 3.2 GHz point
* ============================================================================
* push.sp   Oscillator frequency against vdda at 3.2 GHz
* ============================================================================

.include $ROOT/spice/hoarlo_vco.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda   vdda 0 {vdda}
vddd   vddd 0 {vdd}

venb   pll_en 0 {vdd}
xbias  pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp vdda vddd 0 hoarlo_bias

* diode loads on the unused bias outputs
xqo1   ib_div1 ib_div1 0 0 npn13G2 selft=0
xqo2   ib_div2 ib_div2 0 0 npn13G2 selft=0
xqo3   ib_lvl  ib_lvl  0 0 npn13G2 selft=0
xqo4   ib_drv  ib_drv  0 0 npn13G2 selft=0
xqo5   ib_cp   ib_cp   0 0 npn13G2 selft=0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
vctl   vctrl  0 1.25
vb0    band0  0 0
vb1    band1  0 0
vb2    band2  0 0
vb3    band3  0 0
vb4    band4  0 0
ven    vco_en 0 {vdd}

* ----------------------------------------------------------------------------
* Oscillator and buffers
* ----------------------------------------------------------------------------
xvco   vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd 0 hoarlo_vco
xbuf   outp outn ib_buf divp divn drvp drvn vdda 0 hoarlo_vcobuf

* ----------------------------------------------------------------------------
* Next-stage input replicas
* ----------------------------------------------------------------------------
* The same replicas as in the vco bench: emitter followers of about 0.2 mA
* with emitter loads standing for the divider and driver clock pairs.
cwd1   divp 0 10f                                   $ wire estimate, 60 um
cwd2   divn 0 10f
xqd1   vdda divp ed1 0 npn13G2 Nx=1 selft=0
xqd2   vdda divn ed2 0 npn13G2 Nx=1 selft=0
xred1  ed1 0 0 rppd w=0.5u l=14.7u                  $ 7.7 kohm, 0.19 mA
xred2  ed2 0 0 rppd w=0.5u l=14.7u
ced1   ed1 0 20f
ced2   ed2 0 20f

cwr1   drvp 0 10f                                   $ wire estimate, 60 um
cwr2   drvn 0 10f
xqr1   vdda drvp er1 0 npn13G2 Nx=2 selft=0
xqr2   vdda drvn er2 0 npn13G2 Nx=2 selft=0
xrer1  er1 0 0 rppd w=0.5u l=14.7u                  $ 7.7 kohm, 0.2 mA
xrer2  er2 0 0 rppd w=0.5u l=14.7u
cer1   er1 0 15f
cer2   er2 0 15f

* Start kick of the ring, as in the vco bench. An .ic on the ring made the
* operating point with the bias block fail.
ikick  xvco.n1p 0 pulse(0 200u 10p 10p 10p 50p 1)

* ----------------------------------------------------------------------------
* Operating point start
* ----------------------------------------------------------------------------
* Start values of the bias block, taken from the vco bench. They set no
* voltage and only spare most runs the gmin stepping.
.nodeset v(vbg)=1.2 v(ib_vco)=0.93 v(ib_buf)=0.93 v(ready)={vdd}
.nodeset v(ib_div1)=0.75 v(ib_div2)=0.75 v(ib_lvl)=0.75 v(ib_drv)=0.75 v(ib_cp)=0.75
.nodeset v(xbias.pc)={vdda-1.30} v(xbias.pg)={vdda-0.95} v(xbias.cd)={vdda-1.08} v(xbias.oa)={vdda-1.08}
.nodeset v(xbias.tap)={vdda-1.12} v(xbias.na)=0.69 v(xbias.nb3)=0.68 v(xbias.nq3)=0.79 v(xbias.nd)=1.09
.nodeset v(xbias.fb)=1.2 v(xbias.ne2)=0.055 v(xbias.tail)=0.394 v(xbias.ctail)=0.394 v(xbias.co)=0.416
.nodeset v(xbias.nh)=0.05 v(xbias.run_b)=0.042 v(xbias.sgb)=0.042 v(xbias.en_n)=0 v(xbias.enb_h)=0
.nodeset v(xbias.low_h)=0 v(xbias.okb_h)=0 v(xbias.okdb)=0 v(xbias.xr)=0 v(xbias.en_h)={vdda}
.nodeset v(xbias.nr1)={vdda} v(xbias.nr2)={vdda} v(xbias.ok_h)={vdda} v(xbias.okd)={vdda} v(xbias.okf)={vdda}
.nodeset v(xbias.vok)={vdda}

.option method=trap noinit

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settings and result vectors
* ----------------------------------------------------------------------------
* Every vector that must outlive a transient is made here, before the first
* analysis, so that it sits in the constants plot, and is assigned as
* const.NAME from then on. A top-level node of the same name would hide it
* once a transient has run, so none of these names is a node.
let target    = 3.2e9
let vmid      = 1.25
let cunit     = 0.053
let kguess    = 500e6
let span      = 0.1
let dsupply   = 0.025
let tolerance = 3e-4
let vlow      = 0.5
let vhigh     = 0
let vlogic    = 0
let vnominal  = 0
let stage     = 0
let tries     = 0
let code      = 6
let nearest   = 0
let ideal     = 0
let vc        = 0
let vs        = 0
let vprev     = 0
let fprev     = 0
let prevok    = 0
let wide      = 1
let slope     = 0
let f         = 0
let fup       = 0
let flow      = 0
let vlock     = 0
let flock     = 0
let point     = 0
let fm        = vector(4)
let vcm       = vector(4)
let vsm       = vector(4)
let runs      = 0
let spans     = 0
let repeats   = 0

op
let const.vnominal = v(vdda)
let const.vhigh    = v(vdda) - 0.5
let const.vlogic   = v(vddd)
let const.vc       = vmid
let const.vs       = vnominal

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Stage 0 steps the band at vmid until the 3.2 GHz point lies nearest vmid,
* as the loop bench does. Stage 1 finds that point by the secant method,
* stage 2 runs vctrl 0.05 V either side of it and vdda 25 mV either side of
* nominal.
*
* Every run times three periods from the second to the fifth rising crossing
* of the differential output after it first reaches 90% of its peak in the
* run, as the vco bench does. The operating point leaves that output within
* about 1e-15 V of zero, so some runs have one or two extra crossings in
* their first picoseconds and a count from the kick would slip into the
* ring's first periods, which read about 0.1% fast. The first full-swing
* period is skipped as well. A run that lacks the fifth crossing is run
* again three periods longer.
*
* Band 6 runs at 2.7 to 3.7 GHz at vmid over the corners, so the first run
* has wide bounds. Every later run has one step limit, 50 steps a period at
* 12% above 3.2 GHz, so that the integration error of trap is nearly the
* same in all of them and drops out of the differences.
let const.fup  = 4.5e9
let const.flow = 2.4e9
while stage < 3
  if stage = 2
    let const.vc = vcm[point]
    let const.vs = vsm[point]
  end
  if vc < vlow
    echo "Error: vctrl $&vc V below the control window at band $&code"
    quit 1
  end
  if vc > vhigh
    echo "Error: vctrl $&vc V above the control window at band $&code"
    quit 1
  end

  let level0 = vlogic * (code - 2 * floor(code / 2))
  let level1 = vlogic * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = vlogic * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = vlogic * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = vlogic * floor(code / 16)
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  alter vb3 dc=$&level3
  alter vb4 dc=$&level4
  alter vctl dc=$&vc
  alter vdda dc=$&vs

  let const.spans   = 7.5
  let const.repeats = 0
  while repeats < 3
    let tmax  = 1 / (50 * fup)
    let tstop = spans / flow
    tran $&tmax $&tstop 0 $&tmax
    let const.runs = runs + 1

    * A failed meas leaves its vector as it was, so each is cleared first.
    let vd = v(outp) - v(outn)
    let peak = 0
    meas tran peak max vd > /dev/null
    if peak < 0.1
      echo "Error: no oscillation in run $&runs"
      quit 1
    end
    let grown  = 0.9 * peak
    let tgrown = 0
    let ta     = 0
    let tb     = 0
    meas tran tgrown when vd=$&grown rise=1 > /dev/null
    if tgrown <= 0
      echo "Error: no swing level in run $&runs"
      quit 1
    end
    meas tran ta when vd=0 rise=2 td=$&tgrown > /dev/null
    meas tran tb when vd=0 rise=5 td=$&tgrown > /dev/null
    if ta > tgrown
      if tb > ta
        let const.repeats = 9
      end
    end
    if repeats < 9
      let const.spans   = spans + 3
      let const.repeats = repeats + 1
    end
  end
  if repeats < 9
    echo "Error: run $&runs lacks five rising crossings after its swing level"
    quit 1
  end
  let const.f = 3 / (tb - ta)
  if f > fup
    echo "Error: run $&runs at $&f Hz is faster than its step limit"
    quit 1
  end

  if stage = 2
    let const.fm[point] = f
    let const.point = point + 1
    if point > 3
      let const.stage = 3
    end
  end

  if stage = 1
    if abs(f - target) < tolerance * target
      let const.vlock = vc
      let const.flock = f
      let const.vcm[0] = vc - span / 2
      let const.vcm[1] = vc + span / 2
      let const.vcm[2] = vc
      let const.vcm[3] = vc
      let const.vsm[0] = vnominal
      let const.vsm[1] = vnominal
      let const.vsm[2] = vnominal - dsupply
      let const.vsm[3] = vnominal + dsupply
      let const.point = 0
      let const.stage = 2
    else
      let const.slope = kguess
      if prevok = 1
        let const.slope = (f - fprev) / (vc - vprev)
      end
      if slope <= 0
        echo "Error: frequency does not rise with vctrl near $&vc V at band $&code"
        quit 1
      end
      let const.vprev  = vc
      let const.fprev  = f
      let const.prevok = 1
      let const.vc     = vc + (target - f) / slope
      let const.tries  = tries + 1
      if tries > 5
        echo "Error: no 3.2 GHz point within six runs at band $&code"
        quit 1
      end
    end
  end

  if stage = 0
    let const.ideal   = (f * (1 + cunit * code) / target - 1) / cunit
    let const.nearest = floor(ideal + 0.5)
    if nearest < 0
      let const.nearest = 0
    end
    if nearest > 31
      let const.nearest = 31
    end
    if nearest = code
      * The search's first run has its own step limit, so the secant
      * starts from the guessed gain and not from it.
      let const.prevok = 0
      if wide = 0
        let const.prevok = 1
        let const.vprev  = vc
        let const.fprev  = f
      end
      let const.vc    = vmid + (target - f) / kguess
      let const.tries = 0
      let const.stage = 1
    else
      let const.code  = nearest
      let const.tries = tries + 1
      if tries > 3
        echo "Error: the band search did not settle within four runs"
        quit 1
      end
    end
    let const.wide = 0
    let const.fup  = 1.12 * target
    let const.flow = 0.85 * target
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let f_ghz             = flock / 1e9
let vctrl_v           = vlock
let f_low_supply_ghz  = fm[2] / 1e9
let f_high_supply_ghz = fm[3] / 1e9
let pushing_mhz_v     = (fm[3] - fm[2]) / (vsm[3] - vsm[2]) / 1e6
let kvco_mhz_v        = (fm[1] - fm[0]) / (vcm[1] - vcm[0]) / 1e6
let pushing_ratio     = pushing_mhz_v / kvco_mhz_v
echo "band = $&code"
echo "vctrl_v = $&vctrl_v"
echo "f_ghz = $&f_ghz"
echo "f_low_supply_ghz = $&f_low_supply_ghz"
echo "f_high_supply_ghz = $&f_high_supply_ghz"
echo "pushing_mhz_v = $&pushing_mhz_v"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "pushing_ratio = $&pushing_ratio"
echo "transient runs: $&runs"
.endc
.end
