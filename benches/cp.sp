hoarlo_cp charge pump bench
* ============================================================================
* cp.sp   Charge pump currents, pulse charge and reset margin
* ============================================================================

* trap conserves the charge on the hold capacitor
.option method=trap itl1=1000 itl2=500

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The pump under test has its own vdda and vddd, so their currents are its own.
vdda    vdda     0  {vdda}
vddd    vddd     0  {vdd}
vaid    vdda_aux 0  {vdda}
vaidd   vddd_aux 0  {vdd}

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
* code 25, the lock point's code, preset off
ven     cp_en   0  {vdd}
vps0    psel0   0  0
vps1    psel1   0  0
vc0     icp0    0  {vdd}
vc1     icp1    0  0
vc2     icp2    0  0
vc3     icp3    0  {vdd}
vc4     icp4    0  {vdd}
vc5     icp5    0  0
vzero   low     0  0

* ----------------------------------------------------------------------------
* up and dn pulses
* ----------------------------------------------------------------------------
* One pulse in each 4 ns slot from 6 ns: up pulses of 100, 150, 200, 250,
* 300, 500, 700 and 1000 ps, then the same dn pulses. Each reaches its pin
* through the kit buffer that drives it in hoarlo_pfd, with the same wire.
vpup    pup     0  pwl(0 0
+   6.000n 0   6.020n 1   6.120n 1   6.140n 0
+  10.000n 0  10.020n 1  10.170n 1  10.190n 0
+  14.000n 0  14.020n 1  14.220n 1  14.240n 0
+  18.000n 0  18.020n 1  18.270n 1  18.290n 0
+  22.000n 0  22.020n 1  22.320n 1  22.340n 0
+  26.000n 0  26.020n 1  26.520n 1  26.540n 0
+  30.000n 0  30.020n 1  30.720n 1  30.740n 0
+  34.000n 0  34.020n 1  35.020n 1  35.040n 0)
vpdn    pdn     0  pwl(0 0
+  38.000n 0  38.020n 1  38.120n 1  38.140n 0
+  42.000n 0  42.020n 1  42.170n 1  42.190n 0
+  46.000n 0  46.020n 1  46.220n 1  46.240n 0
+  50.000n 0  50.020n 1  50.270n 1  50.290n 0
+  54.000n 0  54.020n 1  54.320n 1  54.340n 0
+  58.000n 0  58.020n 1  58.520n 1  58.540n 0
+  62.000n 0  62.020n 1  62.720n 1  62.740n 0
+  66.000n 0  66.020n 1  67.020n 1  67.040n 0)

* vstate 1 holds up on, 2 holds dn on and 3 holds both on, for the dc sweeps
vstate  state   0  0
bup     up_s    0  v = v(vddd_aux) * min(v(pup) + (abs(v(state) - 1) < 0.5 ? 1 : 0) + (v(state) > 2.5 ? 1 : 0), 1)
bdn     dn_s    0  v = v(vddd_aux) * min(v(pdn) + (abs(v(state) - 2) < 0.5 ? 1 : 0) + (v(state) > 2.5 ? 1 : 0), 1)
rup     up_s    up_r   200
rdn     dn_s    dn_r   200
xbup    up      up_r   vddd_aux 0 sg13g2_buf_2
xbdn    dn      dn_r   vddd_aux 0 sg13g2_buf_2
cwup    up      0  8f
cwdn    dn      0  8f

* ----------------------------------------------------------------------------
* Pump with vctrl forced
* ----------------------------------------------------------------------------
* vctrl is held through 25 ohm and 20 pF, so the switch edges land on the
* capacitor and the charge of a slot is read from the smooth meter current
* and the capacitor voltage.
vctl    vforce  0  1.25
.csparam window_top = {vdda - 0.5}
.csparam logic_high = {vdd}
vmeter  vforce  vhold 0
rhold   vhold   vctrl 25
chold   vctrl   0  20p
xcp     up dn cp_en low psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp
+       vctrl vctrl vdda vddd 0 hoarlo_cp

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias   vddd_aux ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_aux ib_cp
+       vdda_aux vddd_aux 0 hoarlo_bias

* receiving diodes on the outputs that no block takes here
xlvco   ib_vco  ib_vco  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xlbuf   ib_buf  ib_buf  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xldv1   ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xldv2   ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xllvl   ib_lvl  ib_lvl  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xlaux   ib_aux  ib_aux  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05

* ----------------------------------------------------------------------------
* Phase detector at zero error, for its reset width
* ----------------------------------------------------------------------------
* Both clocks rise once at 3 ns, through the drivers of the pfd bench, and the
* detector outputs carry the pump's input gate as load.
vfen    pfd_en  0  pwl(0 0 1n 0 1.05n {vdd})
vref    ref_s   0  pwl(0 0 3n 0 3.06n {vdd})
vfb     fb_s    0  pwl(0 0 3n 0 3.06n {vdd})
rref    ref_s   ref_r  200
rfb     fb_s    fb_r   200
xref1   ref_b   ref_r  vddd_aux 0 sg13g2_inv_1
xref2   ref_clk ref_b  vddd_aux 0 sg13g2_inv_2
xfb1    fb_b    fb_r   vddd_aux 0 sg13g2_inv_1
xfb2    fb_clk  fb_b   vddd_aux 0 sg13g2_inv_2
xpfd    ref_clk fb_clk pfd_en pfd_en pfd_up pfd_dn pfd_wide vddd_aux 0 hoarlo_pfd
xlup    lup     pfd_up  cp_en vddd_aux 0 sg13g2_and2_1
xldn    ldn     pfd_dn  cp_en vddd_aux 0 sg13g2_and2_1

.control
set num_threads=1
set noaskquit
set vtop = $&window_top

* ----------------------------------------------------------------------------
* Currents and leakage over the window, code 25
* ----------------------------------------------------------------------------
* The match over the window is read every 125 mV, which lands on the sweep's
* points at every corner because vdda - 1 V is a multiple of 125 mV.
let nfine = ($vtop - 0.5) / 0.125 + 1
* Three sweeps of vctrl from 0.5 V to vdda - 0.5 V in 25 mV steps, with
* both sides off, up on and dn on. Each reads its points at 0.5 V, 0.95 V,
* vmid, 1.55 V and vdda - 0.5 V by value, because ngspice halves the step
* where a point is hard to reach. The first point of each sweep starts from
* scratch and needs the raised iteration limits at the fast corner.
*
* The sweeps with dn on start at vdda - 0.5 V and run down. From scratch
* the operating point goes through gmin stepping, and on that path the bias
* core sits near its zero-current state until the shunt falls to about
* 1.35e-7 S, where it must start. With dn on at 0.5 V, at the bottom of the
* dn side's compliance and with the dump amplifier's NMOS pair off, the
* solver could not take that step at ss, 0 C and 2.375 V (note Operating
* point of the cp bench at the slow and cold crossing).
dc vctl 0.5 $vtop 0.025
let target = vector(5)
compose target values 0.5 0.95 1.25 1.55 $vtop
let found = vector(5)
let j = 0
repeat 5
  let near = abs(v(vforce) - target[j]) lt 0.0125
  let found[j] = mean(near * i(vmeter)) / mean(near)
  let j = j + 1
end
let leak = 1e9 * abs(found)
let leak_na_low = leak[0]
let leak_na_high = leak[4]
set leak_na_low = $&leak_na_low
set leak_na_high = $&leak_na_high
let near = abs(v(vforce) - 1.25) lt 0.0125
let idda_ua = -1e6 * mean(near * i(vdda)) / mean(near)
let iddd_ua = -1e6 * mean(near * i(vddd)) / mean(near)
set idda_ua = $&idda_ua
set iddd_ua = $&iddd_ua

alter vstate dc=1
dc vctl 0.5 $vtop 0.025
let target = vector(5)
compose target values 0.5 0.95 1.25 1.55 $vtop
let found = vector(5)
let j = 0
repeat 5
  let near = abs(v(vforce) - target[j]) lt 0.0125
  let found[j] = mean(near * i(vmeter)) / mean(near)
  let j = j + 1
end
let iupw = -1e6 * found
let ufine = vector(14)
let j = 0
while j lt nfine - 0.5
  let near = abs(v(vforce) - 0.5 - 0.125 * j) lt 0.0125
  let ufine[j] = -1e6 * mean(near * i(vmeter)) / mean(near)
  let j = j + 1
end
set ufine_plot = $curplot
let pick = iupw[0]
set up_0 = $&pick
let pick = iupw[1]
set up_1 = $&pick
let pick = iupw[2]
set up_2 = $&pick
let pick = iupw[3]
set up_3 = $&pick
let pick = iupw[4]
set up_4 = $&pick

alter vstate dc=2
dc vctl $vtop 0.5 -0.025
let target = vector(5)
compose target values 0.5 0.95 1.25 1.55 $vtop
let found = vector(5)
let j = 0
repeat 5
  let near = abs(v(vforce) - target[j]) lt 0.0125
  let found[j] = mean(near * i(vmeter)) / mean(near)
  let j = j + 1
end
let idnw = 1e6 * found
let dfine = vector(14)
let j = 0
while j lt nfine - 0.5
  let near = abs(v(vforce) - 0.5 - 0.125 * j) lt 0.0125
  let dfine[j] = 1e6 * mean(near * i(vmeter)) / mean(near)
  let j = j + 1
end
let ufine = {$ufine_plot}.ufine
let worst = 0
let j = 0
while j lt nfine - 0.5
  let rel = 200 * (ufine[j] - dfine[j]) / (ufine[j] + dfine[j])
  if abs(rel) gt abs(worst)
    let worst = rel
  end
  let j = j + 1
end
set match_25_pct = $&worst
let inorm = ($up_2 + idnw[2]) / 50
set inorm = $&inorm
let iupw = vector(5)
compose iupw values $up_0 $up_1 $up_2 $up_3 $up_4
let iwin = (iupw + idnw) / 2
let imis = 100 * abs(iupw - idnw) / iwin
let dev = 100 * abs(iwin - iwin[2]) / iwin[2]
let icp_up_ua = iupw[2]
let icp_dn_ua = idnw[2]
let icp_match_pct = vecmax(imis[1, 3])
let icp_flat_pct = vecmax(dev[1, 3])
let icp_window_pct = vecmax(dev)
let icp_match_window_pct = vecmax(imis)
set icp_up_ua = $&icp_up_ua
set icp_dn_ua = $&icp_dn_ua
set icp_match_pct = $&icp_match_pct
set icp_flat_pct = $&icp_flat_pct
set icp_window_pct = $&icp_window_pct
set icp_match_window_pct = $&icp_match_window_pct
print target iupw idnw

* ----------------------------------------------------------------------------
* Match over the window at code 12
* ----------------------------------------------------------------------------
* With both sides on, the meter reads up less dn. It is taken relative to
* the code's share of the code-25 current at vmid, because a dn sweep of its
* own would cost another start from scratch. The DAC's error on that share
* scales the figure, never its sign.
set vlogic_dc = $&logic_high
alter vstate dc=3
alter vc0 dc=0
alter vc2 dc=$vlogic_dc
alter vc4 dc=0
dc vctl $vtop 0.5 -0.125
let worst = 0
let j = 0
while j lt nfine - 0.5
  let near = abs(v(vforce) - 0.5 - 0.125 * j) lt 0.0125
  let rel = -1e6 * mean(near * i(vmeter)) / mean(near) / (12 * $inorm) * 100
  if abs(rel) gt abs(worst)
    let worst = rel
  end
  let j = j + 1
end
set match_12_pct = $&worst

* back to code 25, both sides off
alter vstate dc=0
alter vc0 dc=$vlogic_dc
alter vc2 dc=0
alter vc4 dc=$vlogic_dc

* the row's figure, the worst of codes 12 and 25 by magnitude with its sign
let match = $match_25_pct
if abs($match_12_pct) gt abs(match)
  let match = $match_12_pct
end
set match_pct = $&match

* ----------------------------------------------------------------------------
* Pulses and reset width
* ----------------------------------------------------------------------------
reset
tran 5p 70n 0 20p

meas tran vlogic find v(vddd) at=1n
let vhalf = vlogic / 2
meas tran wrup trig v(pfd_up) val=$&vhalf rise=1 targ v(pfd_up) val=$&vhalf fall=1
meas tran wrdn trig v(pfd_dn) val=$&vhalf rise=1 targ v(pfd_dn) val=$&vhalf fall=1
let reset_ps = 0.5e12 * (wrup + wrdn)
set reset_ps = $&reset_ps

* charge of each pulse over its own 4 ns slot, the meter's integral plus
* what is left on the 20 pF hold capacitor, and its width at the pump pin
let qup = vector(8)
let qdn = vector(8)
let pin_up = vector(8)
let pin_dn = vector(8)
let k = 0
repeat 8
  let from = 5.5e-9 + 4e-9 * k
  let to = from + 4e-9
  meas tran q integ i(vmeter) from=$&from to=$&to
  meas tran v0 find v(vctrl) at=$&from
  meas tran v1 find v(vctrl) at=$&to
  meas tran wpin trig v(up) val=$&vhalf rise=1 td=$&from targ v(up) val=$&vhalf fall=1 td=$&from
  let qup[k] = 20e-12 * (v1 - v0) - q
  let pin_up[k] = 1e12 * wpin
  let from = from + 32e-9
  let to = from + 4e-9
  meas tran q integ i(vmeter) from=$&from to=$&to
  meas tran v0 find v(vctrl) at=$&from
  meas tran v1 find v(vctrl) at=$&to
  meas tran wpin trig v(dn) val=$&vhalf rise=1 td=$&from targ v(dn) val=$&vhalf fall=1 td=$&from
  let qdn[k] = q - 20e-12 * (v1 - v0)
  let pin_dn[k] = 1e12 * wpin
  let k = k + 1
end
set tran_plot = $curplot


* ----------------------------------------------------------------------------
* Pulse figures
* ----------------------------------------------------------------------------
* Charge-time is the charge of a pulse over the static current of its side.
setplot $tran_plot
let tq_up = 1e18 * qup / $icp_up_ua
let tq_dn = 1e18 * qdn / $icp_dn_ua
print pin_up tq_up pin_dn tq_dn

* A pulse passes when both sides deliver at least half its width. Going down
* from 1 ns, the shortest passed pulse is the last one before a failure.
let shortest = 0
let k = 7
repeat 8
  if (tq_up[k] ge 0.5 * pin_up[k]) & (tq_dn[k] ge 0.5 * pin_dn[k])
    let shortest = 0.5 * (pin_up[k] + pin_dn[k])
  else
    break
  end
  let k = k - 1
end
let margin = reset_ps - shortest
set min_pulse_ps = $&shortest
set pulse_margin_ps = $&margin

* Skew over the pulses of 300 to 1000 ps, less any width difference at the
* pins. The worst by magnitude keeps its sign.
let skew = (tq_up - pin_up) - (tq_dn - pin_dn)
let worst = 0
let k = 4
repeat 4
  if abs(skew[k]) gt abs(worst)
    let worst = skew[k]
  end
  let k = k + 1
end
set charge_skew_ps = $&worst
let up_stretch_ps = tq_up[5] - pin_up[5]
let dn_stretch_ps = tq_dn[5] - pin_dn[5]
set up_stretch_ps = $&up_stretch_ps
set dn_stretch_ps = $&dn_stretch_ps
print skew

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "icp_up_ua = $icp_up_ua"
echo "icp_dn_ua = $icp_dn_ua"
echo "icp_match_pct = $icp_match_pct"
echo "icp_flat_pct = $icp_flat_pct"
echo "icp_window_pct = $icp_window_pct"
echo "icp_match_window_pct = $icp_match_window_pct"
echo "match_pct = $match_pct"
echo "match_25_pct = $match_25_pct"
echo "match_12_pct = $match_12_pct"
echo "leak_na_low = $leak_na_low"
echo "leak_na_high = $leak_na_high"
echo "idda_ua = $idda_ua"
echo "iddd_ua = $iddd_ua"
echo "reset_width_ps = $reset_ps"
* no figure when even 1 ns fails, so the rows on it fail
if shortest gt 0
  echo "min_pulse_ps = $min_pulse_ps"
  echo "pulse_margin_ps = $pulse_margin_ps"
else
  echo "no pulse passed"
end
echo "charge_skew_ps = $charge_skew_ps"
echo "up_stretch_ps = $up_stretch_ps"
echo "dn_stretch_ps = $dn_stretch_ps"
rusage all
.endc

.end
