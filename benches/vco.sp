hoarlo vco: band coverage, band overlap and gain
* ============================================================================
* vco.sp   Oscillator bands at both control window ends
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
* Both the divider and the driver take their clock through emitter
* followers of about 0.2 mA. The followers' emitter loads stand for the
* clock pairs behind them.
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

* The ring starts from a balanced DC point and needs a kick. A 50 ps current
* pulse into one ring node is used in place of .ic, because an initial
* condition on the ring made the operating point with the bias block fail.
ikick  xvco.n1p 0 pulse(0 200u 10p 10p 10p 50p 1)

* ----------------------------------------------------------------------------
* Operating point start
* ----------------------------------------------------------------------------
* Start values for the bias block only. With them the operating point of
* each run converges by plain Newton at typical and fast, in about 15
* iterations against 640 of gmin stepping. At slow it falls back to gmin
* stepping as before. They set no voltage and leave the solution unchanged.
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
* Result vectors
* ----------------------------------------------------------------------------
* Every vector that must outlive a run is made here, before the first
* analysis, so that it sits in the constants plot. It is assigned as
* const.NAME, because a plain let would make a copy in the current plot.
let flo     = vector(32)
let fhi     = vector(32)
let fk      = vector(27)
let kbands  = vector(3)
let kbands[1] = 16
let kbands[2] = 31
let kpoints = vector(9)
let kpoints[0] = 0.90
let kpoints[1] = 0.95
let kpoints[2] = 1.05
let kpoints[3] = 1.15
let kpoints[4] = 1.25
let kpoints[5] = 1.35
let kpoints[6] = 1.45
let kpoints[7] = 1.55
let kpoints[8] = 1.60
let job     = 0
let code    = 0
let side    = 0
let band    = 0
let point   = 0
let base    = 0
let vc      = 0
let f       = 0
let fpred   = 0
let fup     = 0
let flow    = 0
let tries   = 0
let spans   = 0
let reruns  = 0
let vlow    = 0
let vhigh   = 0
let vlogic  = 0

op
let const.vlow   = 0.5
let const.vhigh  = v(vdda) - 0.5
let const.vlogic = v(vddd)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Jobs 0 to 63 are the 32 bands at both window ends, jobs 64 to 90 the
* gain points of bands 0, 16 and 31. Every run times three periods from
* the second to the fifth rising crossing of the differential output after
* it first reaches 90% of its peak in the run. The start is skipped by
* amplitude and not by a count of crossings, because the kick can give
* extra small crossings in the first nanosecond. The first full-swing
* period is skipped too, because it can still be 0.2% short.
*
* fup bounds the frequency from above and sets the step limit, so a run
* has at least 50 steps a period. flow bounds it from below and sets the
* stop time, 7.5 periods of flow. A run that lacks the fifth crossing is
* run again three periods longer. Where a bound is a prediction (1/f
* extrapolated over the band code, the high-to-low ratio of the band
* before) it carries a margin, and a run that comes out faster than fup is
* run again with fup above its frequency. The nine gain points of a band share one step limit, the top
* of the band, so that the integration error of trap (about 0.1% at 50
* steps a period) is nearly the same at neighbouring points and drops out
* of the slopes.
let const.job = 0
while job < 91
  if job < 64
    let const.code = floor(job / 2)
    let const.side = job - 2 * code
    let const.vc = vlow + side * (vhigh - vlow)
    if side = 0
      if code = 0
        let const.fup  = 6.5e9
        let const.flow = 2.5e9
      end
      if code = 1
        let const.fup  = flo[0]
        let const.flow = 0.92 * flo[0]
      end
      if code > 1
        let const.fpred = 1 / (2 / flo[code - 1] - 1 / flo[code - 2])
        let const.fup   = 1.02 * fpred
        let const.flow  = 0.96 * fpred
      end
    else
      if code = 0
        let const.fup  = 1.3 * flo[0]
        let const.flow = flo[0]
      else
        let const.fpred = flo[code] * fhi[code - 1] / flo[code - 1]
        let const.fup   = 1.02 * fpred
        let const.flow  = 0.97 * fpred
        if fup > fhi[code - 1]
          let const.fup = fhi[code - 1]
        end
        if flow < flo[code]
          let const.flow = flo[code]
        end
      end
    end
  else
    let const.band  = floor((job - 64) / 9)
    let const.point = job - 64 - 9 * band
    let const.base  = 9 * band
    let const.code  = kbands[band]
    let const.vc    = kpoints[point]
    let const.fup = fhi[code]
    if point = 0
      let const.flow = flo[code]
    else
      let const.flow = fk[base + point - 1]
    end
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

  let const.tries = 0
  let const.spans = 7.5
  while tries < 3
    let tmax  = 1 / (50 * fup)
    let tstop = spans / flow
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp) - v(outn)
    let peak = 0
    meas tran peak max vd > /dev/null
    if peak < 0.1
      echo "Error: no oscillation in job $&job"
      quit 1
    end
    let grown = 0.9 * peak
    let tgrown = 0
    let ta = 0
    let tb = 0
    meas tran tgrown when vd=$&grown rise=1 > /dev/null
    meas tran ta when vd=0 rise=2 td=$&tgrown > /dev/null
    meas tran tb when vd=0 rise=5 td=$&tgrown > /dev/null
    if tgrown <= 0
      echo "Error: no swing level in job $&job"
      quit 1
    end
    if ta <= tgrown
      let const.spans = spans + 3
      let const.reruns = reruns + 1
      let const.tries = tries + 1
    else
      if tb <= ta
        let const.spans = spans + 3
        let const.reruns = reruns + 1
        let const.tries = tries + 1
      else
        let const.f = 3 / (tb - ta)
        if f > fup
          let const.fup = 1.02 * f
          let const.reruns = reruns + 1
          let const.tries = tries + 1
        else
          let const.tries = 9
        end
      end
    end
  end
  if tries < 9
    echo "Error: job $&job stays faster than its step limit or short of crossings"
    quit 1
  end

  if job < 64
    if side = 0
      let const.flo[code] = f
    else
      let const.fhi[code] = f
    end
  else
    let const.fk[base + point] = f
  end
  let const.job = job + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let fmin_ghz = flo[31] / 1e9
let fmax_ghz = fhi[0] / 1e9
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"

* Overlap of bands k (faster) and k+1 (slower): the top of band k+1 less the
* bottom of band k, over the mean of those two frequencies, in percent.
let k = 0
while k < 31
  let top    = fhi[k + 1]
  let bottom = flo[k]
  let overlap_pct = 200 * (top - bottom) / (top + bottom)
  echo "overlap_pct = $&overlap_pct"
  let k = k + 1
end

* Gain at vmid from 1.15 V to 1.35 V, and the worst 0.1 V slope between
* 0.95 V and 1.55 V against the secant from 0.90 V to 1.60 V.
let band = 0
while band < 3
  let base   = 9 * band
  let kvco   = (fk[base + 5] - fk[base + 3]) / 0.2 / 1e6
  let secant = (fk[base + 8] - fk[base]) / 0.7
  let worst  = 0
  let seg = 1
  while seg < 7
    let slope = (fk[base + seg + 1] - fk[base + seg]) / 0.1
    let dev = 100 * (slope / secant - 1)
    if abs(dev) > abs(worst)
      let worst = dev
    end
    let seg = seg + 1
  end
  let tag = kbands[band]
  if tag = 0
    echo "kvco_b00 = $&kvco"
    echo "kvco_dev_b00_pct = $&worst"
  end
  if tag = 16
    echo "kvco_b16 = $&kvco"
    echo "kvco_dev_b16_pct = $&worst"
  end
  if tag = 31
    echo "kvco_b31 = $&kvco"
    echo "kvco_dev_b31_pct = $&worst"
  end
  let band = band + 1
end

* band table for the notes, not a figure
let k = 0
while k < 32
  let lo = flo[k] / 1e9
  let hi = fhi[k] / 1e9
  echo "band $&k low $&lo high $&hi"
  let k = k + 1
end
let k = 0
while k < 27
  let fpoint = fk[k] / 1e9
  echo "gain point $&k f $&fpoint"
  let k = k + 1
end
echo "runs repeated for the step limit: $&reruns"
.endc
.end
