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
let code    = 0
let run     = 0
let vc      = 0
let fguess  = 6.5e9
let f       = 0
let band    = 0
let flower  = 0
let fstart  = 0
let vlow    = 0
let vhigh   = 0
let vlogic  = 0

op
let const.vlow   = 0.5
let const.vhigh  = v(vdda) - 0.5
let const.vlogic = v(vddd)

* ----------------------------------------------------------------------------
* Band sweep at both window ends
* ----------------------------------------------------------------------------
* Every run starts from the kick, waits 2 ns and times ten periods. The
* previous band's frequencies at the same window end (fstart, fguess) bound
* the frequency from above, so every run has at least 50 steps a cycle.
* flower bounds it from below and sets the stop time.
let const.code = 0
while code < 32
  if code = 0
    let const.fguess = 6.5e9
    let const.fstart = 6.5e9
    let const.flower = 2.5e9
  else
    let const.fguess = fhi[code - 1]
    let const.fstart = flo[code - 1]
    let const.flower = 0.85 * flo[code - 1]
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

  let const.run = 0
  while run < 2
    let const.vc = vlow + run * (vhigh - vlow)
    alter vctl dc=$&vc
    if run = 0
      let tmax = 1 / (50 * fstart)
    else
      let tmax = 1 / (50 * fguess)
    end
    let tstop = 2e-9 + 11.5 / flower
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=2n > /dev/null
    meas tran tb when vd=0 rise=11 td=2n > /dev/null
    let const.f = 10 / (tb - ta)
    if run = 0
      let const.flo[code] = f
      let const.flower = f
    else
      let const.fhi[code] = f
    end
    let const.run = run + 1
  end
  let const.code = code + 1
end

* ----------------------------------------------------------------------------
* Gain near vmid
* ----------------------------------------------------------------------------
let const.band = 0
while band < 3
  let code = kbands[band]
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
  let const.fguess = fhi[code]
  let const.flower = flo[code]

  let const.run = 0
  while run < 9
    let const.vc = kpoints[run]
    alter vctl dc=$&vc
    let tmax  = 1 / (50 * fguess)
    let tstop = 2e-9 + 11.5 / flower
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=2n > /dev/null
    meas tran tb when vd=0 rise=11 td=2n > /dev/null
    let const.fk[9 * band + run] = 10 / (tb - ta)
    let const.run = run + 1
  end
  let const.band = band + 1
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
.endc
.end
