hoarlo power: whole top level in lock at 3.2 GHz
* ============================================================================
* power.sp   Supply power of the top level at 3.2 GHz
* ============================================================================

.include $ROOT/spice/hoarlo_vco.spice
.include $ROOT/spice/hoarlo_pll.spice

* ----------------------------------------------------------------------------
* Supplies and current sense
* ----------------------------------------------------------------------------
vvdda  vdda  0 {vdda}
vvddd  vddd  0 {vdd}
bsensa idda_ma 0 v = -1000 * i(vvdda)
bsensd iddd_ma 0 v = -1000 * i(vvddd)
bsenst power   0 v = -1000 * (v(vdda) * i(vvdda) + v(vddd) * i(vvddd))

* ----------------------------------------------------------------------------
* Host reference, 100 MHz through 50 ohm
* ----------------------------------------------------------------------------
vhost  host 0 pulse(0 1.6 2n 100p 100p 4.9n 10n)
rhost  host ref_in 50

* ----------------------------------------------------------------------------
* Controls: mode 3, band 6 and pump code 13, loop closed
* ----------------------------------------------------------------------------
*      pin        level
vb0    band0      0 0
vb1    band1      0 {vdd}
vb2    band2      0 {vdd}
vb3    band3      0 0
vb4    band4      0 0
vi0    icp0       0 {vdd}
vi1    icp1       0 0
vi2    icp2       0 {vdd}
vi3    icp3       0 {vdd}
vi4    icp4       0 0
vi5    icp5       0 0
vm0    mod0       0 {vdd}
vm1    mod1       0 {vdd}
vcpen  cp_en      0 {vdd}
vpfden pfd_en     0 {vdd}
vguard guard_en   0 0
vpre   preset_en  0 0
vps0   psel0      0 0
vps1   psel1      0 0
vcnten cnt_en     0 0
vcntcl cnt_clr    0 {vdd}
vvcoen vco_en     0 {vdd}
vdrven drv_en     0 {vdd}
vpllen pll_en     0 {vdd}

* ----------------------------------------------------------------------------
* Top level and output load
* ----------------------------------------------------------------------------
xpll ref_in clk_p clk_n band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ mod0 mod1 cp_en pfd_en guard_en preset_en psel0 psel1 cnt_en cnt_clr vco_en drv_en pll_en
+ ready pfd_wide ref_clk fb_clk div4_clk cnt_q0 cnt_q1 cnt_q2 cnt_q3 vdda vddd 0 hoarlo_pll
cloadp clk_p 0 40f
cloadn clk_n 0 40f

* kicks off the balanced operating point of the ring and both latches
ikring xpll.vcop  0 pulse(0 200u 10p 20p 20p 100p 1)
ikdiv1 xpll.div2p 0 pulse(0 100u 10p 20p 20p 100p 1)
ikdiv2 xpll.div4p 0 pulse(0 100u 10p 20p 20p 100p 1)

* Lock point of band 6 at typical, as the loop bench found it. The reference
* phase is not aligned to fb_clk, and the pump pulses that pull it in cost
* well under 0.1 mW.
.ic v(xpll.vctrl)=1.363 v(xpll.c1top)=1.363

* Start values for the bias block, those of the loop bench (BIAS_START in
* hoarlo/bench/loop.py). Without them the operating point failed at the
* core's unit transistor xpll.xbias.xq1a at typical (2026-12-22). They set
* no voltage and leave the solution unchanged.
.nodeset v(xpll.vbg)=1.2 v(ready)={vdd}
.nodeset v(xpll.xbias.pc)={vdda-1.27} v(xpll.xbias.pf)={vdda-1.27} v(xpll.xbias.pg)={vdda-0.96}
.nodeset v(xpll.xbias.cd)={vdda-1.07} v(xpll.xbias.oa)={vdda-1.07} v(xpll.xbias.tap)={vdda-1.13}
.nodeset v(xpll.xbias.na)=0.66 v(xpll.xbias.nb3)=0.70 v(xpll.xbias.nq3)=0.81 v(xpll.xbias.nd)=1.07
.nodeset v(xpll.xbias.fb)=1.2 v(xpll.xbias.ne2)=0.055 v(xpll.xbias.tail)=0.394
.nodeset v(xpll.xbias.ctail)=0.393 v(xpll.xbias.co)=0.415 v(xpll.xbias.nh)=0.05
.nodeset v(xpll.xbias.run_b)=0.042 v(xpll.xbias.sgb)=0.042 v(xpll.xbias.en_n)=0
.nodeset v(xpll.xbias.enb_h)=0 v(xpll.xbias.low_h)=0 v(xpll.xbias.okb_h)=0 v(xpll.xbias.okdb)=0
.nodeset v(xpll.xbias.xr)=0 v(xpll.xbias.en_h)={vdda} v(xpll.xbias.nr1)={vdda}
.nodeset v(xpll.xbias.nr2)={vdda} v(xpll.xbias.ok_h)={vdda} v(xpll.xbias.okd)={vdda}
.nodeset v(xpll.xbias.okf)={vdda} v(xpll.xbias.vok)={vdda}

* ----------------------------------------------------------------------------
* Run and averages over the last two reference periods
* ----------------------------------------------------------------------------
* Power settles within 0.2% by 20 ns, so the average runs from 20 to 40 ns,
* two reference periods.
* 1 Tohm from every node to ground, as in the spur, model and loop decks.
* With vctrl held, the operating point lost every stepping method when the
* level shifter's cross-coupled pair was resized, and converged with it.
.option method=gear rshunt=1e12

.control
set num_threads=1
save v(idda_ma) v(iddd_ma) v(power)
tran 6.25p 40n 0 6.25p
linearize v(idda_ma) v(iddd_ma) v(power)
let last = length(time) - 1
let half = floor(length(time) / 2)
let idda  = mean(idda_ma[half,last])
let iddd  = mean(iddd_ma[half,last])
let total = mean(power[half,last])
echo "idda_ma = $&idda"
echo "iddd_ma = $&iddd"
echo "total_mw = $&total"
.endc
.end
