hoarlo_pfd bench: reset pulse, dead zone, lock window and supply current
* ============================================================================
* pfd.sp   Phase detector bench at 100 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vpfd    vddd     0 {vdd}
vbench  vdrv     0 {vdd}
ven     pfd_en   0 pwl(0 0 2n 0 2.1n {vdd})
vguard  guard_en 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* ref_clk rises at 5 ns + k 10 ns. fb_clk follows it by the error (ps) of
* each cycle: zero in cycles 0 to 3, the lock window in cycles 4 to 7, then
* errors from 200 ps down to 0.5 ps of both signs.
.param tr = 60p
.param th = 5n
.func tk(k, e) {5n + k * 10n + e * 1p}

vref    ref_src 0 pulse(0 {vdd} 5n {tr} {tr} {th - tr} 10n)
vfb     fb_src  0 pwl(0 0
+ {tk(0,0)} 0 {tk(0,0)+tr} {vdd} {tk(0,0)+th} {vdd} {tk(0,0)+th+tr} 0
+ {tk(1,0)} 0 {tk(1,0)+tr} {vdd} {tk(1,0)+th} {vdd} {tk(1,0)+th+tr} 0
+ {tk(2,0)} 0 {tk(2,0)+tr} {vdd} {tk(2,0)+th} {vdd} {tk(2,0)+th+tr} 0
+ {tk(3,0)} 0 {tk(3,0)+tr} {vdd} {tk(3,0)+th} {vdd} {tk(3,0)+th+tr} 0
+ {tk(4,1000)} 0 {tk(4,1000)+tr} {vdd} {tk(4,1000)+th} {vdd} {tk(4,1000)+th+tr} 0
+ {tk(5,200)} 0 {tk(5,200)+tr} {vdd} {tk(5,200)+th} {vdd} {tk(5,200)+th+tr} 0
+ {tk(6,-1000)} 0 {tk(6,-1000)+tr} {vdd} {tk(6,-1000)+th} {vdd} {tk(6,-1000)+th+tr} 0
+ {tk(7,-200)} 0 {tk(7,-200)+tr} {vdd} {tk(7,-200)+th} {vdd} {tk(7,-200)+th+tr} 0
+ {tk(8,200)} 0 {tk(8,200)+tr} {vdd} {tk(8,200)+th} {vdd} {tk(8,200)+th+tr} 0
+ {tk(9,-200)} 0 {tk(9,-200)+tr} {vdd} {tk(9,-200)+th} {vdd} {tk(9,-200)+th+tr} 0
+ {tk(10,100)} 0 {tk(10,100)+tr} {vdd} {tk(10,100)+th} {vdd} {tk(10,100)+th+tr} 0
+ {tk(11,-100)} 0 {tk(11,-100)+tr} {vdd} {tk(11,-100)+th} {vdd} {tk(11,-100)+th+tr} 0
+ {tk(12,50)} 0 {tk(12,50)+tr} {vdd} {tk(12,50)+th} {vdd} {tk(12,50)+th+tr} 0
+ {tk(13,-50)} 0 {tk(13,-50)+tr} {vdd} {tk(13,-50)+th} {vdd} {tk(13,-50)+th+tr} 0
+ {tk(14,20)} 0 {tk(14,20)+tr} {vdd} {tk(14,20)+th} {vdd} {tk(14,20)+th+tr} 0
+ {tk(15,-20)} 0 {tk(15,-20)+tr} {vdd} {tk(15,-20)+th} {vdd} {tk(15,-20)+th+tr} 0
+ {tk(16,10)} 0 {tk(16,10)+tr} {vdd} {tk(16,10)+th} {vdd} {tk(16,10)+th+tr} 0
+ {tk(17,-10)} 0 {tk(17,-10)+tr} {vdd} {tk(17,-10)+th} {vdd} {tk(17,-10)+th+tr} 0
+ {tk(18,5)} 0 {tk(18,5)+tr} {vdd} {tk(18,5)+th} {vdd} {tk(18,5)+th+tr} 0
+ {tk(19,-5)} 0 {tk(19,-5)+tr} {vdd} {tk(19,-5)+th} {vdd} {tk(19,-5)+th+tr} 0
+ {tk(20,3)} 0 {tk(20,3)+tr} {vdd} {tk(20,3)+th} {vdd} {tk(20,3)+th+tr} 0
+ {tk(21,-3)} 0 {tk(21,-3)+tr} {vdd} {tk(21,-3)+th} {vdd} {tk(21,-3)+th+tr} 0
+ {tk(22,2)} 0 {tk(22,2)+tr} {vdd} {tk(22,2)+th} {vdd} {tk(22,2)+th+tr} 0
+ {tk(23,-2)} 0 {tk(23,-2)+tr} {vdd} {tk(23,-2)+th} {vdd} {tk(23,-2)+th+tr} 0
+ {tk(24,1)} 0 {tk(24,1)+tr} {vdd} {tk(24,1)+th} {vdd} {tk(24,1)+th+tr} 0
+ {tk(25,-1)} 0 {tk(25,-1)+tr} {vdd} {tk(25,-1)+th} {vdd} {tk(25,-1)+th+tr} 0
+ {tk(26,0.5)} 0 {tk(26,0.5)+tr} {vdd} {tk(26,0.5)+th} {vdd} {tk(26,0.5)+th+tr} 0
+ {tk(27,-0.5)} 0 {tk(27,-0.5)+tr} {vdd} {tk(27,-0.5)+th} {vdd} {tk(27,-0.5)+th+tr} 0)

* source resistance and kit drivers
rref    ref_src ref_r  200
rfb     fb_src  fb_r   200
xref1   ref_b   ref_r  vdrv 0 sg13g2_inv_1
xref2   ref_clk ref_b  vdrv 0 sg13g2_inv_2
xfb1    fb_b    fb_r   vdrv 0 sg13g2_inv_1
xfb2    fb_clk  fb_b   vdrv 0 sg13g2_inv_2

* ----------------------------------------------------------------------------
* Phase detector and loads
* ----------------------------------------------------------------------------
xdut    ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd 0 hoarlo_pfd

* pump input replica, the enable gate in front of each level shifter
xlup    up_l   up       vdrv vdrv 0 sg13g2_and2_1
xldn    dn_l   dn       vdrv vdrv 0 sg13g2_and2_1
xlwide  wide_l pfd_wide vdrv 0      sg13g2_inv_1

.option method=trap

.control
set num_threads=1
tran 5p 282n 0 10p

meas tran vsup find v(vddd) at=1n > /dev/null
let half = vsup / 2
set half = "$&half"

* ----------------------------------------------------------------------------
* Reset pulse and supply current at zero error
* ----------------------------------------------------------------------------
meas tran wup0 trig v(up) val=$half rise=1 td=32n targ v(up) val=$half fall=1 td=32n > /dev/null
meas tran wdn0 trig v(dn) val=$half rise=1 td=32n targ v(dn) val=$half fall=1 td=32n > /dev/null
meas tran ipfd avg i(vpfd) from=12n to=42n > /dev/null
let reset_ps = 0.5e12 * (wup0 + wdn0)
let ivddd_ua = -1e6 * ipfd
echo "reset_pulse_ps = $&reset_ps"
echo "pfd_ivddd_ua = $&ivddd_ua"

* ----------------------------------------------------------------------------
* Lock window
* ----------------------------------------------------------------------------
* pfd_wide is read 2 ns before each reference edge: low after zero error,
* then high, low, high, low after 1 ns, 0.2 ns, -1 ns and -0.2 ns.
meas tran wide3 find v(pfd_wide) at=43n > /dev/null
meas tran wide4 find v(pfd_wide) at=53n > /dev/null
meas tran wide5 find v(pfd_wide) at=63n > /dev/null
meas tran wide6 find v(pfd_wide) at=73n > /dev/null
meas tran wide7 find v(pfd_wide) at=83n > /dev/null
let wide_ok = (wide3 lt $half) and (wide4 gt $half) and (wide5 lt $half) and (wide6 gt $half) and (wide7 lt $half)
echo "pfd_wide_ok = $&wide_ok"

* ----------------------------------------------------------------------------
* Gain and dead zone
* ----------------------------------------------------------------------------
* Cycles k and k + 1 carry errors of +e and -e, with e falling from 200 ps to
* 0.5 ps. The gain of a pair is the change of net pulse (up less dn) over the
* change of error measured at the inputs. deadzone_ps is the smallest e for
* which that pair and every larger one keep a gain of 0.7 to 1.3.
set deadzone = 1000
set linear = 1
foreach k 8 10 12 14 16 18 20 22 24 26
  let td = ($k * 10 + 2) * 1n
  set td = "$&td"
  let tn = ($k * 10 + 12) * 1n
  set tn = "$&tn"
  meas tran rp when v(ref_clk)=$half rise=1 td=$td > /dev/null
  meas tran fp when v(fb_clk)=$half rise=1 td=$td > /dev/null
  meas tran up_p trig v(up) val=$half rise=1 td=$td targ v(up) val=$half fall=1 td=$td > /dev/null
  meas tran dn_p trig v(dn) val=$half rise=1 td=$td targ v(dn) val=$half fall=1 td=$td > /dev/null
  meas tran rn when v(ref_clk)=$half rise=1 td=$tn > /dev/null
  meas tran fn when v(fb_clk)=$half rise=1 td=$tn > /dev/null
  meas tran up_n trig v(up) val=$half rise=1 td=$tn targ v(up) val=$half fall=1 td=$tn > /dev/null
  meas tran dn_n trig v(dn) val=$half rise=1 td=$tn targ v(dn) val=$half fall=1 td=$tn > /dev/null
  let err_p = 1e12 * (fp - rp)
  let err_n = 1e12 * (fn - rn)
  let net_p = 1e12 * (up_p - dn_p)
  let net_n = 1e12 * (up_n - dn_n)
  let gain = (net_p - net_n) / (err_p - err_n)
  if gain lt 0.7
    set linear = 0
  end
  if gain gt 1.3
    set linear = 0
  end
  if $linear = 1
    let half_span = (err_p - err_n) / 2
    set deadzone = "$&half_span"
  end
  echo "gain: error_ps $&err_p net_ps $&net_p, error_ps $&err_n net_ps $&net_n, gain $&gain"
  unlet rp fp up_p dn_p rn fn up_n dn_n
end
echo "deadzone_ps = $deadzone"
.endc

.end
