hoarlo_refrx duty, delay and stopped reference
* ============================================================================
* refrx.sp   Reference receiver duty, delay and quiet input
* ============================================================================

* Amplitudes are source EMF peaks, set so that the pad sees 0.3 or 1.0 Vpp
* including overshoot. The termination is not a pure 50 ohm at 100 MHz, and
* the square edges ring on its AC ground.
.param amp_sine   = 0.265
.param amp_square = 0
.param amp_res    = 0
.param amp_hf     = 0
.param tstop      = 1
.param fref       = 100Meg
.param tref       = {1 / fref}

* ----------------------------------------------------------------------------
* Host source behind 50 ohm
* ----------------------------------------------------------------------------
* the reference stops at a rising zero crossing, leaving the residual sine
bsig  sig_b 0 V = vdd / 2
+ + amp_sine * sin(2 * pi * fref * time) * (1 - u(time - tstop))
+ + amp_res * sin(2 * pi * fref * time) * u(time - tstop)
+ + amp_hf * sin(2 * pi * 3.2e9 * time)
vsq   sig    sig_b PULSE({-amp_square} {amp_square} 0 250p 250p {0.5 * tref - 250p} {tref})
rsrc  sig    ref_in 50
* pad and ESD estimate
cpad  ref_in 0 200f

vdd   vddd 0 {vdd}

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
xdut  ref_in ref_clk vddd 0 hoarlo_refrx
* phase detector, logic and host buffer inputs
xl1   q1 q1n ref_clk 0 vddd vddd 0 sg13g2_dfrbp_1
xl2   q2 q2n ref_clk 0 vddd vddd 0 sg13g2_dfrbp_1
xl3   l3 ref_clk vddd 0 sg13g2_buf_4
* wire estimate, ref_clk to phase detector, logic and pin
cw    ref_clk 0 20f

.option method=gear
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Six cases: four running, two stopped
* ----------------------------------------------------------------------------
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam amp_sine = 0.265
    set name = "sine_0v3"
  end
  if $case = 2
    alterparam amp_sine = 0.883
    set name = "sine_1v0"
  end
  if $case = 3
    alterparam amp_sine = 0
    alterparam amp_square = 0.208
    set name = "square_0v3"
  end
  if $case = 4
    alterparam amp_square = 0.693
    set name = "square_1v0"
  end
  if $case = 5
    alterparam amp_square = 0
    alterparam amp_sine = 0.265
    alterparam amp_res = 0.02
    alterparam tstop = 100n
    set name = "residual_100m"
  end
  if $case = 6
    alterparam amp_res = 0
    alterparam amp_hf = 0.025
    set name = "coupled_3g2"
  end
  reset

  if $case < 5
    tran 10p 200n 0 100p
    linearize v(ref_in) v(ref_clk) v(vddd) i(vdd)
    let n = length(time)
    let vh = v(vddd)[0] / 2
    let tt = time[1,n-1]
    let bo = v(ref_clk) gt vh
    let bp = v(ref_in) gt vh
    let fo = (bo[0,n-2] - bo[1,n-1]) gt 0.5
    let rp = (bp[1,n-1] - bp[0,n-2]) gt 0.5

* duty over 10 whole periods once the coupling has settled
    let win = (tt ge 100n) * (tt lt 200n)
    let duty = mean(bo[1,n-1] * win) / mean(win) * 100
* delay from the pad crossing vddd/2 upward to the nearest ref_clk fall, which
* can come first because the coupled input does not switch at vddd/2 exactly
    let t_pad = vecmin(tt + 10 * ((rp lt 0.5) + (tt lt 150n)))
    let t_out = vecmin(tt + 10 * ((fo lt 0.5) + (tt lt t_pad - 2.5n)))
    let delay = (t_out - t_pad) * 1e9
    let vpp = vecmax(v(ref_in)[floor(150n / 10p),n-1]) - vecmin(v(ref_in)[floor(150n / 10p),n-1])
    set duty_$name = "$&duty"
    set pad_vpp_$name = "$&vpp"
    set delay_$name = "$&delay"
    if $case = 1
      let iddd = -mean(i(vdd)[floor(100n / 10p),n-1]) * 1e6
      set iddd_run = "$&iddd"
    end
  else
* The coupled case steps at most 19.5 ps, 16 steps a cycle of the 3.2 GHz
* tone, which resolves its peak to 2%.
    if $case = 5
      tran 20p 1.15u 0 200p
    else
      tran 5p 1.15u 0 19.5p
    end
    linearize v(ref_in) v(ref_clk) v(vddd) i(vdd)
    let n = length(time)
    let vh = v(vddd)[0] / 2
    let tt = time[1,n-1]
    let bo = v(ref_clk) gt vh
    let eo = abs(bo[1,n-1] - bo[0,n-2])
* the last real crossing reaches the pad up to a quarter period late, so
* counting starts half a period after the stop
    let win = (tt gt 105n) * (tt le 1.105u)
    let edges = mean(eo * win) * length(win)
    let late = floor(600n / (time[1] - time[0]))
    let quiet_mv = (vecmax(v(ref_in)[late,n-1]) - vecmin(v(ref_in)[late,n-1])) / 2 * 1000
    set stopped_$name = "$&edges"
    set quiet_$name = "$&quiet_mv"
    if $case = 5
      let iddd = -mean(i(vdd)[floor(1.0u / 20p),n-1]) * 1e6
      set iddd_stop = "$&iddd"
    end
  end
  destroy all
end

let stopped_edges = max($stopped_residual_100m, $stopped_coupled_3g2)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "duty_sine_0v3 = $duty_sine_0v3"
echo "duty_sine_1v0 = $duty_sine_1v0"
echo "duty_square_0v3 = $duty_square_0v3"
echo "duty_square_1v0 = $duty_square_1v0"
echo "pad_vpp_sine_0v3 = $pad_vpp_sine_0v3"
echo "pad_vpp_square_0v3 = $pad_vpp_square_0v3"
echo "delay_sine_0v3_ns = $delay_sine_0v3"
echo "delay_sine_1v0_ns = $delay_sine_1v0"
echo "delay_square_0v3_ns = $delay_square_0v3"
echo "delay_square_1v0_ns = $delay_square_1v0"
echo "stopped_edges_residual = $stopped_residual_100m"
echo "stopped_edges_coupled = $stopped_coupled_3g2"
echo "stopped_edges = $&stopped_edges"
echo "pad_residual_mv = $quiet_residual_100m"
echo "pad_coupled_mv = $quiet_coupled_3g2"
echo "iddd_running_ua = $iddd_run"
echo "iddd_stopped_ua = $iddd_stop"
.endc
.end
