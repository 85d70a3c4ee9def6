hoarlo_cp charge pump bench
* ============================================================================
* cp.sp   Charge pump currents, leakage, preset and pulse charge
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The pump under test has its own vdda and vddd, so their currents are its own.
vdda    vdda     0  {vdda}
vddd    vddd     0  {vdd}
vaid    vdda_aux 0  {vdda}
vaidd   vddd_aux 0  {vdd}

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

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Static levels (s*, k*) are 0 or 1 and are altered by the control block.
vsup    sup     0  0
vsdn    sdn     0  0
vsen    sen     0  1
vk0     k0      0  1
vk1     k1      0  0
vk2     k2      0  0
vk3     k3      0  1
vk4     k4      0  1
vk5     k5      0  0
vspe    spe     0  0
vss0    ss0     0  0
vss1    ss1     0  0

* up pulses of 100 to 1000 ps, one in each 5 ns slot, then the same dn
* pulses, then the preset step at 100 ns
vpup    pup     0  pwl(0 0
+   5.000n 0   5.020n 1   5.100n 1   5.120n 0
+  10.000n 0  10.020n 1  10.150n 1  10.170n 0
+  15.000n 0  15.020n 1  15.200n 1  15.220n 0
+  20.000n 0  20.020n 1  20.250n 1  20.270n 0
+  25.000n 0  25.020n 1  25.300n 1  25.320n 0
+  30.000n 0  30.020n 1  30.400n 1  30.420n 0
+  35.000n 0  35.020n 1  35.500n 1  35.520n 0
+  40.000n 0  40.020n 1  40.700n 1  40.720n 0
+  45.000n 0  45.020n 1  46.000n 1  46.020n 0)
vpdn    pdn     0  pwl(0 0
+  50.000n 0  50.020n 1  50.100n 1  50.120n 0
+  55.000n 0  55.020n 1  55.150n 1  55.170n 0
+  60.000n 0  60.020n 1  60.200n 1  60.220n 0
+  65.000n 0  65.020n 1  65.250n 1  65.270n 0
+  70.000n 0  70.020n 1  70.300n 1  70.320n 0
+  75.000n 0  75.020n 1  75.400n 1  75.420n 0
+  80.000n 0  80.020n 1  80.500n 1  80.520n 0
+  85.000n 0  85.020n 1  85.700n 1  85.720n 0
+  90.000n 0  90.020n 1  91.000n 1  91.020n 0)
vppe    ppe     0  pwl(0 0 100n 0 100.1n 1)

* vddd-level drive of the pump inputs
bup     up_s    0  v = v(vddd_aux) * min(v(sup) + v(pup), 1)
bdn     dn_s    0  v = v(vddd_aux) * min(v(sdn) + v(pdn), 1)
ben     cp_en   0  v = v(vddd_aux) * v(sen)
bc0     icp0    0  v = v(vddd_aux) * v(k0)
bc1     icp1    0  v = v(vddd_aux) * v(k1)
bc2     icp2    0  v = v(vddd_aux) * v(k2)
bc3     icp3    0  v = v(vddd_aux) * v(k3)
bc4     icp4    0  v = v(vddd_aux) * v(k4)
bc5     icp5    0  v = v(vddd_aux) * v(k5)
bpe     pre_a   0  v = v(vddd_aux) * v(spe)
bpe2    pre_b   0  v = v(vddd_aux) * v(ppe)
bs0     psel0   0  v = v(vddd_aux) * v(ss0)
bs1     psel1   0  v = v(vddd_aux) * v(ss1)
vzero   low     0  0

* up and dn through two kit inverters each
xiu1    up_b    up_s  vddd_aux 0 sg13g2_inv_1
xiu2    up      up_b  vddd_aux 0 sg13g2_inv_1
xid1    dn_b    dn_s  vddd_aux 0 sg13g2_inv_1
xid2    dn      dn_b  vddd_aux 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Pump with vctrl forced
* ----------------------------------------------------------------------------
vctl    vforce  0  1.25
vmeter  vforce  vctrl 0
xcp     up dn cp_en low psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp
+       vctrl vctrl vdda vddd 0 hoarlo_cp

* ----------------------------------------------------------------------------
* Pump with its filter, for the preset
* ----------------------------------------------------------------------------
xcpf    low low low pre_f psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_aux
+       vfilt c1f vdda_aux vddd_aux 0 hoarlo_cp
xlpf    vfilt c1f 0 hoarlo_lpf
bpf     pre_f   0  v = max(v(pre_a), v(pre_b))

* The idle pump leaves both filter plates floating, so each gets a 10 Mohm
* DC path, and the transient starts at 0.5 V.
rhold   vfilt   0  10meg
rholdc  c1f     0  10meg
.ic v(vfilt)=0.5 v(c1f)=0.5

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
op
let vtop = v(vdda) - 0.5
let half = v(vdda) / 2
set top = $&vtop
set half = $&half

* ----------------------------------------------------------------------------
* Currents over the window, code 25
* ----------------------------------------------------------------------------
* The sweep starts at 0.5 V in 75 mV steps, so vmid is point 10 and
* vmid +- 0.3 V are points 6 and 14.
* Separate operating points instead of dc sweeps, because a dc sweep
* restarts the bias core from scratch and fails in it at some states.
setplot const
let iupw = vector(21)
let idnw = vector(21)
let leakw = vector(21)
let k = 0
repeat 21
  let volts = 0.5 + 0.075 * k
  alter vctl dc=$&volts
  alter vsup dc=1
  op
  let sample = -i(vmeter)
  set sample = $&sample
  setplot const
  let iupw[k] = $sample
  alter vsup dc=0
  alter vsdn dc=1
  op
  let sample = i(vmeter)
  set sample = $&sample
  setplot const
  let idnw[k] = $sample
  alter vsdn dc=0
  op
  let sample = i(vmeter)
  set sample = $&sample
  setplot const
  let leakw[k] = $sample
  let k = k + 1
end
destroy all

let iup = iupw
let idn = idnw
let iavg = (iup + idn) / 2
let imis = 100 * abs(iup - idn) / iavg
let dev = 100 * abs(iavg - iavg[10]) / iavg[10]
let icp_up_ua = 1e6 * iup[10]
let icp_dn_ua = 1e6 * idn[10]
let icp_match_pct = vecmax(imis[6,14])
let icp_flat_pct = vecmax(dev[6,14])
let icp_window_pct = vecmax(dev)
let icp_match_window_pct = vecmax(imis)
let leak = abs(leakw)
let leak_na_low = 1e9 * leak[0]
let leak_na_high = 1e9 * leak[length(leak) - 1]
set icp_up_ua = $&icp_up_ua
set icp_dn_ua = $&icp_dn_ua
set icp_match_pct = $&icp_match_pct
set icp_flat_pct = $&icp_flat_pct
set icp_window_pct = $&icp_window_pct
set icp_match_window_pct = $&icp_match_window_pct
set leak_na_low = $&leak_na_low
set leak_na_high = $&leak_na_high

* ----------------------------------------------------------------------------
* End codes at vmid
* ----------------------------------------------------------------------------
alter vctl dc=1.25
alter vk0 dc=1
alter vk1 dc=0
alter vk2 dc=0
alter vk3 dc=0
alter vk4 dc=0
alter vk5 dc=0
alter vsup dc=1
op
set iup1 = $&i(vmeter)
alter vsup dc=0
alter vsdn dc=1
op
let icp_code1_ua = 1e6 * (i(vmeter) - $iup1) / 2
set icp_code1_ua = $&icp_code1_ua
alter vk1 dc=1
alter vk2 dc=1
alter vk3 dc=1
alter vk4 dc=1
alter vk5 dc=1
op
set idn63 = $&i(vmeter)
alter vsdn dc=0
alter vsup dc=1
op
let icp_code63_ua = 1e6 * ($idn63 - i(vmeter)) / 2
set icp_code63_ua = $&icp_code63_ua
alter vsup dc=0

* ----------------------------------------------------------------------------
* Supply current, code 25, idle at vmid
* ----------------------------------------------------------------------------
alter vk1 dc=0
alter vk2 dc=0
alter vk5 dc=0
op
let idda_ua = -1e6 * i(vdda)
let iddd_ua = -1e6 * i(vddd)
set idda_ua = $&idda_ua
set iddd_ua = $&iddd_ua

* ----------------------------------------------------------------------------
* Preset taps into the filter
* ----------------------------------------------------------------------------
alter vspe dc=1
op
set preset_mid_v = $&v(vfilt)
set preset_target = $&v(c1f)
let split = 1e3 * abs(v(vfilt) - v(c1f))
set split_mid = $&split
alter vss0 dc=1
op
set preset_low_v = $&v(vfilt)
let split = 1e3 * abs(v(vfilt) - v(c1f))
set split_low = $&split
alter vss0 dc=0
alter vss1 dc=1
op
set preset_high_v = $&v(vfilt)
let split = 1e3 * abs(v(vfilt) - v(c1f))
set split_high = $&split
alter vss1 dc=0
alter vspe dc=0

* ----------------------------------------------------------------------------
* Pulses and preset step
* ----------------------------------------------------------------------------
tran 5p 300n 0 20p

* charge-time of each pulse, from its charge over its own 5 ns slot
let widths = vector(9)
let widths[0] = 100
let widths[1] = 150
let widths[2] = 200
let widths[3] = 250
let widths[4] = 300
let widths[5] = 400
let widths[6] = 500
let widths[7] = 700
let widths[8] = 1000
let tq_up = vector(9)
let tq_dn = vector(9)
let k = 0
repeat 9
  let from = (k + 1) * 5e-9 - 0.5e-9
  let to = from + 5e-9
  set from = $&from
  set to = $&to
  meas tran q integ i(vmeter) from=$from to=$to
  let tq_up[k] = -1e12 * q / ($icp_up_ua * 1e-6)
  let from = (k + 10) * 5e-9 - 0.5e-9
  let to = from + 5e-9
  set from = $&from
  set to = $&to
  meas tran q integ i(vmeter) from=$from to=$to
  let tq_dn[k] = 1e12 * q / ($icp_dn_ua * 1e-6)
  let k = k + 1
end

* a pulse passes when both sides deliver at least half its width
let shortest = 0
let k = 8
repeat 9
  if (tq_up[k] ge 0.5 * widths[k]) & (tq_dn[k] ge 0.5 * widths[k])
    let shortest = widths[k]
  else
    break
  end
  let k = k - 1
end
set min_pulse_ps = $&shortest

* widths 300 to 1000 ps
let skew = abs(tq_up - tq_dn)
let charge_skew_ps = vecmax(skew[4,8])
set charge_skew_ps = $&charge_skew_ps
let up_stretch_ps = tq_up[6] - 500
let dn_stretch_ps = tq_dn[6] - 500
set up_stretch_ps = $&up_stretch_ps
set dn_stretch_ps = $&dn_stretch_ps

* preset of the filter from 0.5 V to vmid, enabled at 100 ns, error of c1top
* 200 ns later against its settled value, in percent of the step
let perr = 100 * abs(v(c1f) - $preset_target) / ($preset_target - 0.5)
let preset_error_pct = perr[length(perr) - 1]
set preset_error_pct = $&preset_error_pct

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "icp_up_ua = $icp_up_ua"
echo "icp_dn_ua = $icp_dn_ua"
echo "icp_match_pct = $icp_match_pct"
echo "icp_flat_pct = $icp_flat_pct"
echo "icp_window_pct = $icp_window_pct"
echo "icp_match_window_pct = $icp_match_window_pct"
echo "leak_na_low = $leak_na_low"
echo "leak_na_high = $leak_na_high"
echo "icp_code1_ua = $icp_code1_ua"
echo "icp_code63_ua = $icp_code63_ua"
echo "preset_mid_v = $preset_mid_v"
echo "preset_low_v = $preset_low_v"
echo "preset_high_v = $preset_high_v"
echo "preset_split_mid_mv = $split_mid"
echo "preset_split_low_mv = $split_low"
echo "preset_split_high_mv = $split_high"
echo "preset_error_pct = $preset_error_pct"
echo "idda_ua = $idda_ua"
echo "iddd_ua = $iddd_ua"
echo "min_pulse_ps = $min_pulse_ps"
echo "charge_skew_ps = $charge_skew_ps"
echo "up_stretch_ps = $up_stretch_ps"
echo "dn_stretch_ps = $dn_stretch_ps"
.endc

.end
