hoarlo guard bench: missing reference in lock at 100 MHz
* ============================================================================
* guard.sp   Missing-reference guard with pump and filter
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvdda   vdda     0 {vdda}
vvddd   vddd     0 {vdd}
vdrv    vdrv     0 {vdd}
vpll    pll_en   0 {vdd}

xbias   pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp vdda vddd 0 hoarlo_bias

* diode loads on the unused bias outputs
xdl1    ib_vco  ib_vco  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
xdl2    ib_buf  ib_buf  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
xdl3    ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
xdl4    ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
xdl5    ib_lvl  ib_lvl  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
xdl6    ib_drv  ib_drv  0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* Controls in lock, pump code 25
* ----------------------------------------------------------------------------
vicp0   icp0      0 {vdd}
vicp1   icp1      0 0
vicp2   icp2      0 0
vicp3   icp3      0 {vdd}
vicp4   icp4      0 {vdd}
vicp5   icp5      0 0
vcpen   cp_en     0 {vdd}
vpre    preset_en 0 0
vps0    psel0     0 0
vps1    psel1     0 0
vpfden  pfd_en    0 pwl(0 0 2n 0 2.05n {vdd})
vguard  guard_en  0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* fb_clk rises at 5 ns + k 10 ns throughout. ref_clk keeps step with it for
* cycles 0 to 9, is missing for cycles 10 to 209 (2 us) and returns at 210.
.param tr = 100p
.param th = 5n
.func tk(k) {5n + k * 10n}

vref    ref_src 0 pwl(0 0
+ {tk(0)} 0 {tk(0)+tr} {vdd} {tk(0)+th} {vdd} {tk(0)+th+tr} 0
+ {tk(1)} 0 {tk(1)+tr} {vdd} {tk(1)+th} {vdd} {tk(1)+th+tr} 0
+ {tk(2)} 0 {tk(2)+tr} {vdd} {tk(2)+th} {vdd} {tk(2)+th+tr} 0
+ {tk(3)} 0 {tk(3)+tr} {vdd} {tk(3)+th} {vdd} {tk(3)+th+tr} 0
+ {tk(4)} 0 {tk(4)+tr} {vdd} {tk(4)+th} {vdd} {tk(4)+th+tr} 0
+ {tk(5)} 0 {tk(5)+tr} {vdd} {tk(5)+th} {vdd} {tk(5)+th+tr} 0
+ {tk(6)} 0 {tk(6)+tr} {vdd} {tk(6)+th} {vdd} {tk(6)+th+tr} 0
+ {tk(7)} 0 {tk(7)+tr} {vdd} {tk(7)+th} {vdd} {tk(7)+th+tr} 0
+ {tk(8)} 0 {tk(8)+tr} {vdd} {tk(8)+th} {vdd} {tk(8)+th+tr} 0
+ {tk(9)} 0 {tk(9)+tr} {vdd} {tk(9)+th} {vdd} {tk(9)+th+tr} 0
+ {tk(210)} 0 {tk(210)+tr} {vdd} {tk(210)+th} {vdd} {tk(210)+th+tr} 0
+ {tk(211)} 0 {tk(211)+tr} {vdd} {tk(211)+th} {vdd} {tk(211)+th+tr} 0
+ {tk(212)} 0 {tk(212)+tr} {vdd} {tk(212)+th} {vdd} {tk(212)+th+tr} 0
+ {tk(213)} 0 {tk(213)+tr} {vdd} {tk(213)+th} {vdd} {tk(213)+th+tr} 0
+ {tk(214)} 0 {tk(214)+tr} {vdd} {tk(214)+th} {vdd} {tk(214)+th+tr} 0)
vfb     fb_src  0 pulse(0 {vdd} 5n {tr} {tr} {th - tr} 10n)

rref    ref_src ref_r  200
rfb     fb_src  fb_r   200
xref1   ref_b   ref_r  vdrv 0 sg13g2_inv_1
xref2   ref_clk ref_b  vdrv 0 sg13g2_inv_1
xfb1    fb_b    fb_r   vdrv 0 sg13g2_inv_1
xfb2    fb_clk  fb_b   vdrv 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Detector, pump and filter
* ----------------------------------------------------------------------------
xpfd    ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd
xcp     up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp
+       vpump c1top vdda vddd 0 hoarlo_cp

* ammeter for the pump output current
vmeter  vpump vctrl 0

xlpf    vctrl c1top 0 hoarlo_lpf

* oscillator varactors seen from vctrl, ring nodes at their common mode
vring   ring 0 {vdda - 0.2}
vvg0    vg0  0 1.55
vvg1    vg1  0 1.75
vvg2    vg2  0 1.95
vvg3    vg3  0 2.2
xvcc0   ring gv0 cap_cmim w=8.0u l=8.0u m=6
xvrg0   gv0 vg0 0 rhigh w=0.5u l=15u m=6
xvvr0   gv0 vctrl gv0 gv0 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u m=6
cvw0    gv0 0 36f
xvcc1   ring gv1 cap_cmim w=8.0u l=8.0u m=6
xvrg1   gv1 vg1 0 rhigh w=0.5u l=15u m=6
xvvr1   gv1 vctrl gv1 gv1 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u m=6
cvw1    gv1 0 36f
xvcc2   ring gv2 cap_cmim w=8.0u l=8.0u m=6
xvrg2   gv2 vg2 0 rhigh w=0.5u l=15u m=6
xvvr2   gv2 vctrl gv2 gv2 sg13_hv_pmos w=5.2u l=1u ng=1 as=1.77p ad=1.77p ps=11.08u pd=11.08u m=6
cvw2    gv2 0 36f
xvcc3   ring gv3 cap_cmim w=10.4u l=10.4u m=6
xvrg3   gv3 vg3 0 rhigh w=0.5u l=15u m=6
xvvr3   gv3 vctrl gv3 gv3 sg13_hv_pmos w=8.8u l=1u ng=1 as=2.99p ad=2.99p ps=18.28u pd=18.28u m=6
cvw3    gv3 0 54f

.ic v(vctrl)=1.25 v(c1top)=1.25
.option method=trap

.control
set num_threads=1
save v(vctrl) v(c1top) v(ref_clk) v(fb_clk) v(up) v(dn) v(vddd) i(vmeter)
tran 10p 2150n 0 50p

meas tran vsup find v(vddd) at=1n > /dev/null
let half = vsup / 2
set half = "$&half"

* ----------------------------------------------------------------------------
* Locked value and the first edge without a reference
* ----------------------------------------------------------------------------
meas tran vlock avg v(vctrl) from=75n to=95n > /dev/null
meas tran tmiss when v(fb_clk)=$half rise=11 > /dev/null
meas tran tback when v(ref_clk)=$half rise=11 > /dev/null
let tmiss_ps = tmiss * 1e12
echo "first fb_clk edge without a reference at $&tmiss_ps ps"

* ----------------------------------------------------------------------------
* Excursion and tristate time
* ----------------------------------------------------------------------------
meas tran vhigh max v(vctrl) from=$&tmiss to=$&tback > /dev/null
meas tran vlow  min v(vctrl) from=$&tmiss to=$&tback > /dev/null
meas tran vend  find v(vctrl) at=$&tback > /dev/null
let step_up = vhigh - vlock
let step_dn = vlock - vlow
let step_mv = 1e3 * step_up
if step_dn gt step_up
  let step_mv = 1e3 * step_dn
end
let settled_mv = 1e3 * (vend - vlock)
echo "guard_vctrl_step_mv = $&step_mv"
echo "guard_vctrl_settled_mv = $&settled_mv"

let twait = tmiss + 1n
meas tran toff when i(vmeter)=-1u rise=1 td=$&twait > /dev/null
let tristate_ns = 1e9 * (toff - tmiss)
echo "guard_tristate_ns = $&tristate_ns"

* the pump must stay off until the reference returns
let tquiet = toff + 5n
let iabs = abs(i(vmeter))
meas tran ileak max iabs from=$&tquiet to=$&tback > /dev/null
let ileak_na = 1e9 * ileak
echo "largest pump current while tristated $&ileak_na nA"

* ----------------------------------------------------------------------------
* Release
* ----------------------------------------------------------------------------
* After the first returning edge clears the guard, the later reference edges
* must give up pulses again.
let trel = tback + 5n
meas tran upmax max v(up) from=$&trel to=2150n > /dev/null
let release_ok = upmax gt $half
echo "guard_release_ok = $&release_ok"
.endc

.end
