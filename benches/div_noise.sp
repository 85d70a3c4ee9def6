hoarlo_cmldiv2 slave latch noise at frozen operating points, into hoarlo_lvlshift
* ============================================================================
* div_noise.sp   Slave latch noise at frozen operating points
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply  vdda  0  {vdda}
vdigital vddd  0  {vdd}
vground  vss   0  0

* ib_div and ib_lvl from rppd resistors to vdda (50 uA each) until hoarlo_bias
* is in
xribd    vdda  ib_dut   vss  rppd w=0.5u l=58u
xribl1   vdda  ribl     vss  rppd w=0.5u l=38u
xribl2   ribl  ib_lvl   vss  rppd w=0.5u l=38u

* ----------------------------------------------------------------------------
* Clock source
* ----------------------------------------------------------------------------
* The source resistors stand for the driving stage's load and carry no noise,
* because that stage's noise is booked to that stage.
.param rsrc_clk = 1.1k
vclkp    clk_srcp  vdda  dc 0    pulse(-0.4 0 0 30p 30p 126.25p 312.5p)
vclkn    clk_srcn  vdda  dc -0.4 pulse(0 -0.4 0 30p 30p 126.25p 312.5p)
rclkp    clk_srcp  inp   {rsrc_clk} noisy=0
rclkn    clk_srcn  inn   {rsrc_clk} noisy=0

* ----------------------------------------------------------------------------
* Divider under test, its wire and the level shifter
* ----------------------------------------------------------------------------
* The stage under test is the second, with hoarlo_lvlshift as its load, and
* the budget books its noise to both stages. The first stage's load, the
* clock followers of a divider, has no level-shift resistor or mirror in
* its path and is taken as the quieter of the two.
xdut     inp  inn  q     qb    ib_dut   vdda  vss  hoarlo_cmldiv2
cwq      q        vss  8f
cwqb     qb       vss  8f
xlvl     q    qb   ib_lvl  div4_clk  vdda  vddd  vss  hoarlo_lvlshift
* wire and the clock pins of hoarlo_div58
cwclk    div4_clk  vss  35f

* Each track point holds the clock high (slave transparent) and forces the
* master outputs to a fixed differential, which leaves master noise out.
* Stepping that differential walks the slave across its output transition.
* The hold point holds the clock low, so the slave stores its state as it
* does before the clock edge. The series resistors are opened for the kick
* transients.
vmstp    mst_srcp  vdda  -0.2
vmstn    mst_srcn  vdda  -0.2
rmstp    mst_srcp  xdut.master_qp  1m noisy=0
rmstn    mst_srcn  xdut.master_qn  1m noisy=0

* Noise input and charge kicks at the slave output q
iinj     vss  q  dc 0 ac 1 pulse(0 0 10n 1p 1p 2p 100n)

* Start values in a stored state of the slave. With hoarlo_lvlshift as the
* load, the hold point at typical sat at the balanced point with every nudge
* below. Where gmin stepping drops them, the nudges still apply.
.nodeset v(q)={vdda-0.35} v(qb)={vdda}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
option itl1=1000
set wr_singlescale
set wr_vecnames

let clock_swing  = 0.4
let master_swing = 0.4
compose steps values 0.40 0.20 0.12 0.09 0.07 0.055 0.045 0.035 0.027 0.020 0.014 0.009 0.005 0.002 0.0
let count = length(steps)

* Hold point first, then the track points. At the slow corner the first
* Newton pass fails and gmin stepping drops any .nodeset, so the symmetric
* latch can end metastable. A small DC nudge into q (at most 20 uA, against
* a tail of 0.29 to 0.55 mA) tips it into a stored state, and the nudges below
* are tried in turn until one does. Either stored state serves, as the
* slave is symmetric.
compose nudges values 2e-6 (-2e-6) 5e-6 (-5e-6) 10e-6 (-10e-6) 20e-6 (-20e-6)
let index = 0
while index le count
  if index eq 0
    let hold  = 1
    let half  = -master_swing / 2
    let clkp  = -clock_swing
    let clkn  = 0
  else
    let hold  = 0
    let half  = steps[index - 1] / 2
    let clkp  = 0
    let clkn  = -clock_swing
  end
  let mstp = -master_swing / 2 + half
  let mstn = -master_swing / 2 - half
  alter vclkp dc = $&clkp
  alter vclkn dc = $&clkn
  alter vmstp dc = $&mstp
  alter vmstn dc = $&mstn

  let attempt = 0
  let settled = 0
  while settled eq 0
    let nudge = nudges[attempt] * hold
    alter iinj dc = $&nudge
    op
    let vdsave = v(q) - v(qb)
    set opplot = $curplot
    setplot const
    let vdop    = {$opplot}.vdsave
    let attempt = attempt + 1
    if hold eq 0 or abs(vdop) gt 0.15 or attempt ge length(nudges)
      let settled = 1
    end
  end

  ac dec 10 1k 100G
  let zdiff  = mag(v(q) - v(qb))
  set acplot = $curplot

  noise v(xlvl.sp, xlvl.sn) iinj dec 10 1k 100G
  setplot previous
  let zq      = {$acplot}.zdiff
  let vd      = frequency * 0 + {$opplot}.vdsave
  let holding = frequency * 0 + hold
  let number  = index + 1
  if number lt 10
    wrdata div_noise_0{$&number}.txt inoise_spectrum zq vd holding
  else
    wrdata div_noise_{$&number}.txt inoise_spectrum zq vd holding
  end
  setplot const
  let index = index + 1
end

echo "noise_points = $&index"

* ----------------------------------------------------------------------------
* Kick sensitivity
* ----------------------------------------------------------------------------
* The divider runs free at 3.2 GHz, and 0.75 fC kicks into q are stepped
* across the last slave transition seen at the level shifter before 2.62 ns,
* one transient each. The steps are finer near that crossing, where the
* sensitivity is largest and ends abruptly.
alter rmstp = 1e12
alter rmstn = 1e12
alter vclkp dc = 0
alter vclkn dc = -0.4
alter iinj dc = 0
let kick_current = 250e-6
let kick_charge  = kick_current * 3e-12
let coarse_count = 10
let fine_count   = 21

tran 0.2p 2.62n 0 0.5p
let vd = v(q) - v(qb)
let vf = v(xlvl.sp) - v(xlvl.sn)
wrdata div_kick_ref.txt vd vf
* the measure goes to a file, so that signoff does not read it as a figure
meas tran crossing when vf=0 cross=last > div_kick_crossing.log
set refplot = $curplot
setplot const
let edge = {$refplot}.crossing

let index = 0
while index lt coarse_count + fine_count
  if index lt coarse_count
    let start = edge - 127e-12 + index * 8e-12
  else
    let start = edge - 47e-12 + (index - coarse_count) * 2.5e-12
  end
  alter @iinj[pulse] = [ 0 $&kick_current $&start 1p 1p 2p 100n ]
  tran 0.2p 2.62n 0 0.5p
  let vf      = v(xlvl.sp) - v(xlvl.sn)
  let kick_at = time * 0 + start + 2e-12
  let charge  = time * 0 + kick_charge
  let number  = index + 1
  if number lt 10
    wrdata div_kick_0{$&number}.txt vf kick_at charge
  else
    wrdata div_kick_{$&number}.txt vf kick_at charge
  end
  setplot const
  let index = index + 1
end

echo "kick_points = $&index"
.endc

.end
