hoarlo duty bench: ring, buffer and driver at 3.2 GHz into 40 fF
* ============================================================================
* duty.sp   Output duty cycle of ring, buffer and driver
* ============================================================================

.include $ROOT/spice/hoarlo_vco.spice

.param vdda = 2.5
.param vdd  = 1.2

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdda    vdda   0  {vdda}
Vddd    vddd   0  {vdd}
Ven     en     0  {vdd}

* band code and vctrl, set by the searches below
Vctrl   vctrl  0  1.25
Vb0     b0     0  0
Vb1     b1     0  0
Vb2     b2     0  0
Vb3     b3     0  0
Vb4     b4     0  0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias   en ready vbg ib_vco ib_buf ib_div ib_div2 ib_lvl ib_drv ib_cp vdda vddd 0  hoarlo_bias

* unused outputs
XQl2    ib_div2 ib_div2 0 0  npn13G2 Nx=1 selft=0
XQl3    ib_lvl  ib_lvl  0 0  npn13G2 Nx=1 selft=0
XQl4    ib_cp   ib_cp   0 0  npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Ring, buffer and driver
* ----------------------------------------------------------------------------
Xvco    vctrl b0 b1 b2 b3 b4 en ib_vco outp outn vdda vddd 0  hoarlo_vco
Xbuf    outp outn ib_buf divp divn drvp drvn vdda 0  hoarlo_vcobuf
Xdrv    drvp drvn en ib_drv clk_p clk_n vdda vddd 0  hoarlo_cmldrv
Cloadp  clk_p 0  40f
Cloadn  clk_n 0  40f

* ----------------------------------------------------------------------------
* First divider and its load
* ----------------------------------------------------------------------------
Xdiv    divp divn div2p div2n ib_div vdda 0  hoarlo_cmldiv2

* input followers of the second divider, at about their own current
XQfp    vdda div2p fol_p 0  npn13G2 Nx=1 selft=0
XQfn    vdda div2n fol_n 0  npn13G2 Nx=1 selft=0
XRfp    fol_p 0 0  rppd w=0.5u l=14u
XRfn    fol_n 0 0  rppd w=0.5u l=14u

* A 100 ps current pulse kicks the ring off its balanced operating point.
Ikick   outp 0  pulse(0 200u 10p 20p 20p 100p 1)

* ----------------------------------------------------------------------------
* Operating point start
* ----------------------------------------------------------------------------
* Start values for the bias block. They set no voltage and leave the
* solution unchanged, but without them mismatch seed 11 at slow fails every
* stepping method at the bias core (xbias.xq1), and with them it converges.
.nodeset v(vbg)=1.2 v(ib_vco)=0.93 v(ib_buf)=0.93 v(ready)={vdd}
.nodeset v(ib_div)=0.75 v(ib_div2)=0.75 v(ib_lvl)=0.75 v(ib_drv)=0.75 v(ib_cp)=0.75
.nodeset v(xbias.pc)={vdda-1.30} v(xbias.pg)={vdda-0.95} v(xbias.cd)={vdda-1.08} v(xbias.oa)={vdda-1.08}
.nodeset v(xbias.tap)={vdda-1.12} v(xbias.na)=0.69 v(xbias.nb3)=0.68 v(xbias.nq3)=0.79 v(xbias.nd)=1.09
.nodeset v(xbias.fb)=1.2 v(xbias.ne2)=0.055 v(xbias.tail)=0.394 v(xbias.ctail)=0.394 v(xbias.co)=0.416
.nodeset v(xbias.nh)=0.05 v(xbias.run_b)=0.042 v(xbias.sgb)=0.042 v(xbias.en_n)=0 v(xbias.enb_h)=0
.nodeset v(xbias.low_h)=0 v(xbias.okb_h)=0 v(xbias.okdb)=0 v(xbias.xr)=0 v(xbias.en_h)={vdda}
.nodeset v(xbias.nr1)={vdda} v(xbias.nr2)={vdda} v(xbias.ok_h)={vdda} v(xbias.okd)={vdda} v(xbias.okf)={vdda}
.nodeset v(xbias.vok)={vdda}

* ----------------------------------------------------------------------------
* Tap chain start
* ----------------------------------------------------------------------------
* Start values for the oscillator's tap mirror and ladder, from operating
* points of this deck at typical, slow and fast. They set no voltage, but
* with the 384 um tap mirror mismatch sample 1 at slow and sample 6 at fast
* failed every stepping method from the solver's zero start, and with them
* both converge. The mirror's gate follows vdda, the taps follow vbg.
.nodeset v(xvco.ntp)={vdda-0.72} v(xvco.ntpf)={vdda-0.72} v(xvco.ntc)=0.36 v(xvco.tailg)=0.93
.nodeset v(xvco.vt0)=1.51 v(xvco.vt1)=1.71 v(xvco.vt2)=1.90 v(xvco.vt3)=2.15

* The operating point skips the plain Newton start and goes straight to gmin
* stepping. That start drove an HBT self-heating node to NaN at slow while
* self-heating was on, and the option was kept after every npn13G2 got
* selft=0. The 1 Tohm shunt on every node is the one the whole-chip decks
* carry. Without it, on the unit-array bias core and the present divider,
* the operating point lost every stepping method in 3 of 30 mismatch samples.
.option method=trap noopiter rshunt=1e12
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Search state
* ----------------------------------------------------------------------------
* Vectors that outlive a run are made before the first analysis, so that
* they sit in the constants plot, and are assigned as const.NAME.
let code    = 0
let ceiling = 32
let trial   = 0
let level   = 0
let tune    = 1.25
let vtop    = 0
let f       = 0
let fzero   = 0
let fset    = 0
let fpred   = 0
let fup     = 0
let flow    = 0
let unit    = 0.053
let tries   = 0
let step    = 0
let vlast   = 0
let flast   = 0
let vnext   = 0
let slope   = 0.6e9
let target  = 3.2e9
let tend    = 0
let count   = 0

* ----------------------------------------------------------------------------
* Band 0 at vmid
* ----------------------------------------------------------------------------
* Every frequency run times three ring periods, from the first to the
* fourth rising crossing after the ring output first reaches 90% of its
* peak in the run, with at least 50 steps a period (fup) and a stop time of
* 7.5 periods at the lower bound flow. The start is skipped by amplitude,
* not by a count of crossings, because the kick can give extra small
* crossings in the first nanosecond.
*
* The stop time is only a limit. A run is paused at the point count of 5.9
* periods at flow (50 fup / flow points a period and 5% more), where the
* window is complete unless the ring takes over 2.1 periods to grow, and it
* is resumed only when the crossings are not all in. The pause is set by
* count and never by time, because a stop on time sets a breakpoint that
* moves the later steps. A resumed point takes one more Newton iteration,
* which can move a figure in its last printed digit. The crossings are
* counted on the vectors, because a failed meas prints an error that is read
* as a missing figure. ngspice reports a pause as "Too many iterations
* without convergence".
let const.fup  = 6.5e9
let const.flow = 2.5e9
let tmax  = 1 / (50 * fup)
let tstop = 7.5 / flow
let const.tend  = tstop
let const.count = floor(310 * fup / flow)
delete all
stop after $&count
tran $&tmax $&tstop 0 $&tmax
let ring  = v(outp) - v(outn)
let size  = length(ring)
let upper = pos(ring)
let rises = upper[1, size - 1] * (1 - upper[0, size - 2])
let full  = pos(integ(pos(ring - 0.9 * vecmax(ring))))
if mean(rises * full[0, size - 2]) * (size - 1) < 3.5
  if time[size - 1] < 0.9999 * tend
    delete all
    resume
  end
end
delete all
let const.level = v(vddd)[0]
let const.vtop  = v(vdda)[0] - 0.5
let ring = v(outp) - v(outn)
let peak = 0
meas tran peak max ring > /dev/null
let grown = 0.9 * peak
let tgrown = 0
let ta = 0
let tb = 0
meas tran tgrown when ring=$&grown rise=1 > /dev/null
if peak < 0.1
  let tgrown = 0
end
if tgrown > 0
  meas tran ta when ring=0 rise=1 td=$&tgrown > /dev/null
  meas tran tb when ring=0 rise=4 td=$&tgrown > /dev/null
end
if tb <= ta
  echo "Error: band 0 crossings out of order"
  quit 1
end
let const.fzero = 3 / (tb - ta)
let const.fset  = fzero

* ----------------------------------------------------------------------------
* Band search
* ----------------------------------------------------------------------------
* The band is the highest code that still runs above 3.2 GHz at vmid, the
* code that a binary search finds. code runs above 3.2 GHz and ceiling does
* not. 1/f grows linearly with the code (each code adds about 0.053 of the
* smallest node capacitance), so each trial is the code predicted from band
* 0 and the last run, kept strictly between code and ceiling.
if fzero > target
  while ceiling - code > 1
    let const.trial = floor((fzero / target - 1) / unit)
    if trial <= code
      let const.trial = code + 1
    end
    if trial >= ceiling
      let const.trial = ceiling - 1
    end
    let const.fpred = fzero / (1 + unit * trial)
    let const.fup   = 1.03 * fpred
    let const.flow  = 0.95 * fpred
    let rest = trial
    foreach k 0 1 2 3 4
      let volts = (rest - 2 * floor(rest / 2)) * level
      alter vb$k dc = $&volts
      let rest = floor(rest / 2)
    end

    let const.tries = 0
    while tries < 3
      let tmax  = 1 / (50 * fup)
      let tstop = 7.5 / flow
      let const.tend  = tstop
      let const.count = floor(310 * fup / flow)
      delete all
      stop after $&count
      tran $&tmax $&tstop 0 $&tmax
      let ring  = v(outp) - v(outn)
      let size  = length(ring)
      let upper = pos(ring)
      let rises = upper[1, size - 1] * (1 - upper[0, size - 2])
      let full  = pos(integ(pos(ring - 0.9 * vecmax(ring))))
      if mean(rises * full[0, size - 2]) * (size - 1) < 3.5
        if time[size - 1] < 0.9999 * tend
          delete all
          resume
        end
      end
      delete all
      let ring = v(outp) - v(outn)
      let peak = 0
      meas tran peak max ring > /dev/null
      let grown = 0.9 * peak
      let tgrown = 0
      let ta = 0
      let tb = 0
      meas tran tgrown when ring=$&grown rise=1 > /dev/null
      if peak < 0.1
        let tgrown = 0
      end
      if tgrown > 0
        meas tran ta when ring=0 rise=1 td=$&tgrown > /dev/null
        meas tran tb when ring=0 rise=4 td=$&tgrown > /dev/null
      end
      if tb <= ta
        echo "Error: crossings out of order at band $&trial"
        quit 1
      end
      let const.f = 3 / (tb - ta)
      if f > fup
        let const.fup = 1.02 * f
        let const.tries = tries + 1
      else
        let const.tries = 9
      end
    end
    if tries < 9
      echo "Error: band $&trial stays faster than its step limit"
      quit 1
    end

    let const.unit = (fzero / f - 1) / trial
    if f > target
      let const.code = trial
      let const.fset = f
    else
      let const.ceiling = trial
    end
  end

  let rest = code
  foreach k 0 1 2 3 4
    let volts = (rest - 2 * floor(rest / 2)) * level
    alter vb$k dc = $&volts
    let rest = floor(rest / 2)
  end
end

* ----------------------------------------------------------------------------
* Control voltage search
* ----------------------------------------------------------------------------
* Where even band 0 runs below 3.2 GHz, vctrl is raised from vmid by the
* secant method until the ring is within 0.2% of 3.2 GHz, at most four runs,
* and held at the top of the window if it cannot get there. The frequency
* rises with vctrl, so band 0 at vmid is a lower bound.
if fzero <= target
  let const.vlast = 1.25
  let const.flast = fzero
  let const.step  = 0
  while step < 4
    let const.vnext = vlast + (target - flast) / slope
    if vnext > vtop
      let const.vnext = vtop
    end
    if vnext < 1.25
      let const.vnext = 1.25
    end
    alter vctrl dc = $&vnext
    let const.fup  = 1.1 * target
    let const.flow = fzero

    let const.tries = 0
    while tries < 3
      let tmax  = 1 / (50 * fup)
      let tstop = 7.5 / flow
      let const.tend  = tstop
      let const.count = floor(310 * fup / flow)
      delete all
      stop after $&count
      tran $&tmax $&tstop 0 $&tmax
      let ring  = v(outp) - v(outn)
      let size  = length(ring)
      let upper = pos(ring)
      let rises = upper[1, size - 1] * (1 - upper[0, size - 2])
      let full  = pos(integ(pos(ring - 0.9 * vecmax(ring))))
      if mean(rises * full[0, size - 2]) * (size - 1) < 3.5
        if time[size - 1] < 0.9999 * tend
          delete all
          resume
        end
      end
      delete all
      let ring = v(outp) - v(outn)
      let peak = 0
      meas tran peak max ring > /dev/null
      let grown = 0.9 * peak
      let tgrown = 0
      let ta = 0
      let tb = 0
      meas tran tgrown when ring=$&grown rise=1 > /dev/null
      if peak < 0.1
        let tgrown = 0
      end
      if tgrown > 0
        meas tran ta when ring=0 rise=1 td=$&tgrown > /dev/null
        meas tran tb when ring=0 rise=4 td=$&tgrown > /dev/null
      end
      if tb <= ta
        echo "Error: crossings out of order at vctrl $&vnext V"
        quit 1
      end
      let const.f = 3 / (tb - ta)
      if f > fup
        let const.fup = 1.02 * f
        let const.tries = tries + 1
      else
        let const.tries = 9
      end
    end
    if tries < 9
      echo "Error: vctrl $&vnext V stays faster than its step limit"
      quit 1
    end

    if vnext > vlast
      let const.slope = (f - flast) / (vnext - vlast)
    end
    let const.vlast = vnext
    let const.flast = f
    let const.tune  = vnext
    let const.fset  = f
    let const.step  = step + 1
    if abs(f / target - 1) < 0.002
      let const.step = 9
    end
    if vnext >= vtop
      if f < target
        let const.step = 9
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Duty run
* ----------------------------------------------------------------------------
* 200 steps a period at 2% above the frequency found. The duty is taken
* over four periods from the middle of the first ring period after the
* ring output reaches 90% of its peak. The run is paused as the frequency
* runs are, at 8.6 periods (200 fup / flow points a period and 1% more),
* and is complete at the fifth rising edge after that start at the ring,
* the driver buffer and the output.
let const.fup  = 1.02 * fset
let const.flow = 0.98 * fset
let tmax  = 1 / (200 * fup)
let tstop = 11.5 / flow
let const.tend  = tstop
let const.count = floor(1740 * fup / flow)
delete all
stop after $&count
tran $&tmax $&tstop 0 $&tmax

let ring  = v(outp) - v(outn)
let size  = length(ring)
let upper = pos(ring)
let rises = upper[1, size - 1] * (1 - upper[0, size - 2])
let full  = pos(integ(pos(ring - 0.9 * vecmax(ring))))
let fewest = 0
if mean(rises * full[0, size - 2]) * (size - 1) > 3.5
  let peak = 0
  let tgrown = 0
  let ta = 0
  let tb = 0
  meas tran peak max ring > /dev/null
  let grown = 0.9 * peak
  meas tran tgrown when ring=$&grown rise=1 > /dev/null
  meas tran ta when ring=0 rise=1 td=$&tgrown > /dev/null
  meas tran tb when ring=0 rise=4 td=$&tgrown > /dev/null
  let start  = ta + (tb - ta) / 6
  let later  = pos(time[0, size - 2] - start)
  let fewest = mean(rises * later) * (size - 1)
  let upper  = pos(v(drvp) - v(drvn))
  let edges  = mean(upper[1, size - 1] * (1 - upper[0, size - 2]) * later) * (size - 1)
  if edges < fewest
    let fewest = edges
  end
  let upper  = pos(v(clk_p) - v(clk_n))
  let edges  = mean(upper[1, size - 1] * (1 - upper[0, size - 2]) * later) * (size - 1)
  if edges < fewest
    let fewest = edges
  end
end
if fewest < 4.5
  if time[size - 1] < 0.9999 * tend
    delete all
    resume
  end
end
delete all

let ring = v(outp) - v(outn)
let peak = 0
meas tran peak max ring > /dev/null
let grown = 0.9 * peak
let tgrown = 0
let ta = 0
let tb = 0
meas tran tgrown when ring=$&grown rise=1 > /dev/null
if peak < 0.1
  let tgrown = 0
end
if tgrown > 0
  meas tran ta when ring=0 rise=1 td=$&tgrown > /dev/null
  meas tran tb when ring=0 rise=4 td=$&tgrown > /dev/null
end
if tb <= ta
  echo "Error: ring crossings missing in the duty run"
  quit 1
end
let start = ta + (tb - ta) / 6

* The edge searches are silenced, and every edge is checked to come after
* the one before, because a failed meas keeps its old value.
let stage = 0
while stage < 3
  if stage = 0
    let diff = v(outp) - v(outn)
  end
  if stage = 1
    let diff = v(drvp) - v(drvn)
  end
  if stage = 2
    let diff = v(clk_p) - v(clk_n)
  end

  let t0 = 0
  meas tran t0 when diff=0 rise=1 td=$&start > /dev/null
  if t0 <= start
    echo "Error: no rising edge after $&start s"
    quit 1
  end
  let tlast = t0
  let high = 0
  let cycle = 0
  while cycle < 4
    let tfall = 0
    meas tran tfall when diff=0 fall=1 td=$&tlast > /dev/null
    if tfall <= tlast
      echo "Error: no falling edge after $&tlast s"
      quit 1
    end
    let trise = 0
    meas tran trise when diff=0 rise=1 td=$&tfall > /dev/null
    if trise <= tfall
      echo "Error: no rising edge after $&tfall s"
      quit 1
    end
    let high = high + tfall - tlast
    let tlast = trise
    let cycle = cycle + 1
  end
  let duty = 100 * high / (tlast - t0)

  if stage = 0
    echo "duty_ring_pct = $&duty"
  end
  if stage = 1
    echo "duty_buf_pct = $&duty"
  end
  let stage = stage + 1
end

let freq = 4 / (tlast - t0)
if freq > fup
  echo "Error: duty run below 200 steps a period"
  quit 1
end
let freq = freq / 1e9
let peak = 0
let trough = 0
meas tran peak max diff from=$&t0 to=$&tlast > /dev/null
meas tran trough min diff from=$&t0 to=$&tlast > /dev/null
let swing = 1000 * (peak - trough)
if swing <= 0
  echo "Error: swing measure failed"
  quit 1
end

echo "duty_pct = $&duty"
echo "freq_ghz = $&freq"
echo "swing_mv = $&swing"
echo "band_code = $&code"
echo "vctrl_v = $&tune"
.endc

.end
