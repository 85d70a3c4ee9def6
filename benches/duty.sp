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

* The operating point skips the plain Newton start and goes straight to gmin
* stepping, because at the slow corner that start drives an HBT self-heating
* node to NaN for some mismatch samples.
.option method=trap noopiter
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Band 0 at vmid
* ----------------------------------------------------------------------------
let code = 0
let bit = 16
let trial = 0
let rest = 0
let level = 0
let tune = 1.25
let low = 0
let top = 0
let step = 0
let fast = 0

tran 2p 6n 0 2p
let level = v(vddd)[0]
let diff = v(clk_p) - v(clk_n)
let ta = 0
let tb = 0
meas tran ta when diff=0 rise=1 td=3n > /dev/null
meas tran tb when diff=0 rise=5 td=3n > /dev/null
if tb <= ta
  echo "Error: band 0 gives fewer than five edges"
  quit 1
end
if 4 / (tb - ta) > 3.2e9
  let fast = 1
end

* ----------------------------------------------------------------------------
* Band search
* ----------------------------------------------------------------------------
* Binary search for the highest band code that still runs above 3.2 GHz,
* counting four cycles after 3 ns of a short run at each step. A ring that
* shows an edge but not five is below 1.3 GHz.
while bit >= 1
  let trial = code + bit
  let rest = trial
  foreach k 0 1 2 3 4
    let volts = (rest - 2 * floor(rest / 2)) * level
    alter vb$k dc = $&volts
    let rest = floor(rest / 2)
  end
  tran 2p 6n 0 2p
  let diff = v(clk_p) - v(clk_n)
  let ta = 0
  let tb = 0
  meas tran ta when diff=0 rise=1 td=3n > /dev/null
  meas tran tb when diff=0 rise=5 td=3n > /dev/null
  if ta <= 0
    echo "Error: no oscillation at band $&trial"
    quit 1
  end
  if tb > ta
    if 4 / (tb - ta) > 3.2e9
      let code = trial
    end
  end
  let bit = bit / 2
end

let rest = code
foreach k 0 1 2 3 4
  let volts = (rest - 2 * floor(rest / 2)) * level
  alter vb$k dc = $&volts
  let rest = floor(rest / 2)
end

* ----------------------------------------------------------------------------
* Control voltage search
* ----------------------------------------------------------------------------
* Where even band 0 runs below 3.2 GHz, vctrl is raised by bisection between
* vmid and the top of its window.
if fast = 0
  let low = 1.25
  let top = v(vdda)[0] - 0.5
  while step < 4
    let tune = (low + top) / 2
    alter vctrl dc = $&tune
    tran 2p 6n 0 2p
    let diff = v(clk_p) - v(clk_n)
    let ta = 0
    let tb = 0
    meas tran ta when diff=0 rise=1 td=3n > /dev/null
    meas tran tb when diff=0 rise=5 td=3n > /dev/null
    if tb <= ta
      echo "Error: fewer than five edges at vctrl $&tune V"
      quit 1
    end
    if 4 / (tb - ta) < 3.2e9
      let low = tune
    else
      let top = tune
    end
    let step = step + 1
  end
  let tune = (low + top) / 2
  alter vctrl dc = $&tune
end

tran 2p 12n 0 2p

* ----------------------------------------------------------------------------
* Duty over ten cycles after start-up
* ----------------------------------------------------------------------------
* The duty is taken at the ring, the buffer and the driver output. The edge
* searches are silenced, and every edge is checked to come after the one
* before, because a failed meas keeps its old value.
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
  let start = 8n

  let t0 = 0
  meas tran t0 when diff=0 rise=1 td=$&start > /dev/null
  if t0 <= start
    echo "Error: no rising edge after $&start s"
    quit 1
  end
  let tlast = t0
  let high = 0
  let cycle = 0
  while cycle < 10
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

let freq = 10 / (tlast - t0) / 1e9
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
