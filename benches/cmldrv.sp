hoarlo_cmldrv bench: swing, duty, edges and current at 3.2 and 2.0 GHz
* ============================================================================
* cmldrv.sp   Output driver swing, duty, edges and current
* ============================================================================

.param vdda    = 2.5
.param vdd     = 1.2
.param swing   = 0.4
.param edge    = 50p
.param per_3g2 = 312.5p
.param per_2g0 = 500p

* ----------------------------------------------------------------------------
* Supplies, one vdda source a driver
* ----------------------------------------------------------------------------
Vdd3g2  vdda_3g2 0  {vdda}
Vdd2g0  vdda_2g0 0  {vdda}
Vddoff  vdda_off 0  {vdda}
Vddd    vddd     0  {vdd}
Ven     en       0  {vdd}

* ----------------------------------------------------------------------------
* CML-like sources
* ----------------------------------------------------------------------------
* Each side swings from vdda down by 0.4 V with 50 ps edges, behind 250 ohm
* and 20 fF, like the load of a CML buffer.
Vsp3g2  src_p_3g2 0  pulse({vdda-swing} {vdda} 0 {edge} {edge} {per_3g2/2-edge} {per_3g2})
Vsn3g2  src_n_3g2 0  pulse({vdda} {vdda-swing} 0 {edge} {edge} {per_3g2/2-edge} {per_3g2})
Rsp3g2  src_p_3g2 in_p_3g2  250
Rsn3g2  src_n_3g2 in_n_3g2  250
Cip3g2  in_p_3g2 0  20f
Cin3g2  in_n_3g2 0  20f

Vsp2g0  src_p_2g0 0  pulse({vdda-swing} {vdda} 0 {edge} {edge} {per_2g0/2-edge} {per_2g0})
Vsn2g0  src_n_2g0 0  pulse({vdda} {vdda-swing} 0 {edge} {edge} {per_2g0/2-edge} {per_2g0})
Rsp2g0  src_p_2g0 in_p_2g0  250
Rsn2g0  src_n_2g0 in_n_2g0  250
Cip2g0  in_p_2g0 0  20f
Cin2g0  in_n_2g0 0  20f

* ----------------------------------------------------------------------------
* Bias, one 50 uA output a driver
* ----------------------------------------------------------------------------
Vbias   vdda_bias 0  {vdda}
Xbias   en ready vbg ib_2g0 ib_dc ib_off ib_spare1 ib_spare2 ib_3g2 ib_spare3 vdda_bias vddd 0  hoarlo_bias

* unused outputs
XQl1    ib_spare1 ib_spare1 0 0  npn13G2 Nx=1 selft=0
XQl2    ib_spare2 ib_spare2 0 0  npn13G2 Nx=1 selft=0
XQl3    ib_spare3 ib_spare3 0 0  npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Drivers into 40 fF a side
* ----------------------------------------------------------------------------
Xd3g2   in_p_3g2 in_n_3g2 en ib_3g2 clk_p_3g2 clk_n_3g2 vdda_3g2 vddd 0  hoarlo_cmldrv
Cp3g2   clk_p_3g2 0  40f
Cn3g2   clk_n_3g2 0  40f

Xd2g0   in_p_2g0 in_n_2g0 en ib_2g0 clk_p_2g0 clk_n_2g0 vdda_2g0 vddd 0  hoarlo_cmldrv
Cp2g0   clk_p_2g0 0  40f
Cn2g0   clk_n_2g0 0  40f

* Input offset driver, held at DC
Vcm     in_p_dc 0  {vdda-swing/2}
Vid     in_n_dc in_p_dc  0
Xddc    in_p_dc in_n_dc en ib_dc clk_p_dc clk_n_dc vdda_bias vddd 0  hoarlo_cmldrv

* Disabled driver, still driven at 3.2 GHz
Xdoff   in_p_3g2 in_n_3g2 0 ib_off clk_p_off clk_n_off vdda_off vddd 0  hoarlo_cmldrv
Cpoff   clk_p_off 0  40f
Cnoff   clk_n_off 0  40f

.option method=trap
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input offset
* ----------------------------------------------------------------------------
dc Vid -50m 50m 0.25m
let out = v(clk_p_dc) - v(clk_n_dc)
meas dc zero when out=0 > /dev/null
let offset = -1000 * zero
echo "offset_mv = $&offset"

tran 2p 10n 0 2p

* ----------------------------------------------------------------------------
* Figures of each running driver
* ----------------------------------------------------------------------------
* The edge searches are silenced, and every edge is checked to come after the
* one before, because a failed meas keeps its old value.
let pass = 0
foreach tag 3g2 2g0
  let diff = v(clk_p_$tag) - v(clk_n_$tag)
  let start = 3n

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

  let top = 0
  let bottom = 0
  meas tran top max diff from=$&t0 to=$&tlast > /dev/null
  meas tran bottom min diff from=$&t0 to=$&tlast > /dev/null
  let swing = 1000 * (top - bottom)
  let low20 = bottom + 0.2 * (top - bottom)
  let high80 = bottom + 0.8 * (top - bottom)
  let rise = 0
  meas tran rise trig diff val=$&low20 rise=1 td=$&tfall targ diff val=$&high80 rise=1 td=$&tfall > /dev/null
  let rise = 1e12 * rise
  let isupply = 0
  meas tran isupply avg i(vdd$tag) from=$&t0 to=$&tlast > /dev/null
  let idd = -1000 * isupply
  if swing <= 0 | rise <= 0 | idd <= 0
    echo "Error: swing, rise or current measure failed"
    quit 1
  end

  if pass = 0
    echo "swing_mv = $&swing"
    echo "duty_pct = $&duty"
    echo "rise_ps = $&rise"
    echo "idd_ma = $&idd"
  else
    echo "swing_2g0_mv = $&swing"
    echo "duty_2g0_pct = $&duty"
    echo "rise_2g0_ps = $&rise"
    echo "idd_2g0_ma = $&idd"
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Disabled driver
* ----------------------------------------------------------------------------
meas tran ioff avg i(vddoff) from=3n to=10n > /dev/null
let idd_off = -1e6 * ioff
echo "idd_off_ua = $&idd_off"
.endc

.end
