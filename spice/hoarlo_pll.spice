* ============================================================================
* hoarlo_pll.spice   Hoarlo PLL top level
* ============================================================================

.subckt hoarlo_pll ref_in clk_p clk_n
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 mod0 mod1
+ cp_en pfd_en guard_en preset_en psel0 psel1 cnt_en cnt_clr vco_en drv_en pll_en
+ ready pfd_wide ref_clk fb_clk div4_clk cnt_q0 cnt_q1 cnt_q2 cnt_q3
+ vdda vddd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias  pll_en ready vbg ib_vco ib_buf ib_div1 ib_div2 ib_lvl ib_drv ib_cp vdda vddd vss hoarlo_bias

* ----------------------------------------------------------------------------
* Reference, phase detector, pump and filter
* ----------------------------------------------------------------------------
xrefrx ref_in ref_clk vddd vss hoarlo_refrx
xpfd   ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd vss hoarlo_pfd
xcp    up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5 vbg ib_cp vctrl c1top vdda vddd vss hoarlo_cp
xlpf   vctrl c1top vss hoarlo_lpf

* ----------------------------------------------------------------------------
* Oscillator and clock buffer
* ----------------------------------------------------------------------------
xvco   vctrl band0 band1 band2 band3 band4 vco_en ib_vco vcop vcon vdda vddd vss hoarlo_vco
xbuf   vcop vcon ib_buf divp divn drvp drvn vdda vss hoarlo_vcobuf

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
xdiv1  divp divn div2p div2n ib_div1 vdda vss hoarlo_cmldiv2
xdiv2  div2p div2n div4p div4n ib_div2 vdda vss hoarlo_cmldiv2
xlvl   div4p div4n ib_lvl div4_clk vdda vddd vss hoarlo_lvlshift
xdiv58 div4_clk mod0 mod1 fb_clk cnt_en cnt_clr cnt_q0 cnt_q1 cnt_q2 cnt_q3 vddd vss hoarlo_div58

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
xdrv   drvp drvn drv_en ib_drv clk_p clk_n vdda vddd vss hoarlo_cmldrv

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Routed length at 0.15 fF/um, no coupling.
*      net        length
cwref  ref_clk  vss 45f    $ 300 um, receiver to detector and pin
cwfb   fb_clk   vss 30f    $ 200 um
cwdiv4 div4_clk vss 23f    $ 150 um
cwup   up       vss 15f    $ 100 um
cwdn   dn       vss 15f    $ 100 um
cwvc   vctrl    vss 38f    $ 250 um, pump to filter to oscillator
cwc1   c1top    vss 15f    $ 100 um
cwvcp  vcop     vss 8f     $ 50 um
cwvcn  vcon     vss 8f     $ 50 um
cwdvp  divp     vss 15f    $ 100 um
cwdvn  divn     vss 15f    $ 100 um
cwdrp  drvp     vss 23f    $ 150 um
cwdrn  drvn     vss 23f    $ 150 um
cwd2p  div2p    vss 8f     $ 50 um
cwd2n  div2n    vss 8f     $ 50 um
cwd4p  div4p    vss 8f     $ 50 um
cwd4n  div4n    vss 8f     $ 50 um
cwbg   vbg      vss 60f    $ 400 um
cwivco ib_vco   vss 45f    $ 300 um
cwibuf ib_buf   vss 45f    $ 300 um
cwidv1 ib_div1  vss 60f    $ 400 um
cwidv2 ib_div2  vss 60f    $ 400 um
cwilvl ib_lvl   vss 60f    $ 400 um
cwidrv ib_drv   vss 75f    $ 500 um
cwicp  ib_cp    vss 45f    $ 300 um
.ends hoarlo_pll
