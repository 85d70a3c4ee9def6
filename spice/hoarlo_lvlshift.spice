* ============================================================================
* hoarlo_lvlshift.spice   CML divide-by-4 output to 1.2 V CMOS clock
* ============================================================================

.subckt hoarlo_lvlshift inp inn ib_lvl div4_clk vdda vddd vss

* Self-heating is off on both npn13G2 for the reason given in hoarlo_cmldiv2.

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
xmbias   ib_lvl  ib_lvl  vss  vss  sg13_lv_nmos w=2u l=1u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmsp     sp      ib_lvl  vss  vss  sg13_lv_nmos w=6u l=1u ng=3
+ as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06
xmsn     sn      ib_lvl  vss  vss  sg13_lv_nmos w=6u l=1u ng=3
+ as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06
xmtaila  taila   ib_lvl  vss  vss  sg13_lv_nmos w=4u l=1u ng=2
+ as=6.8e-13 ad=6.8e-13 ps=5.36e-06 pd=5.36e-06
xmtailb  tailb   ib_lvl  vss  vss  sg13_lv_nmos w=4u l=1u ng=2
+ as=6.8e-13 ad=6.8e-13 ps=5.36e-06 pd=5.36e-06

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* A follower and 0.45 V across the rppd bring the CML common mode down to
* about 1 V. The cmim across each resistor passes the edges, which the rppd
* and the comparator gate alone would slow. Each follower runs 150 uA. At
* 50 uA the divider stage in front was over three times as sensitive to
* charge on its outputs, seen at the comparator inputs.
xqfp     vdda    inp     fp      vss  npn13G2 Nx=1 selft=0
xqfn     vdda    inn     fn      vss  npn13G2 Nx=1 selft=0
xrsp     fp      sp      vss          rppd w=1u l=11u
xrsn     fn      sn      vss          rppd w=1u l=11u
xcsp     fp      sp                   cap_cmim w=7u l=7u
xcsn     fn      sn                   cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* Comparators on vddd
* ----------------------------------------------------------------------------
* swapped inputs, yb in phase with inp and xb against it
xmap     ya      sp      taila vss  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xman     yb      sn      taila vss  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xmla     ya      ya      vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xmlb     yb      ya      vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06

xmbn     xa      sn      tailb vss  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xmbp     xb      sp      tailb vss  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xmka     xa      xa      vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
xmkb     xb      xa      vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06

* ----------------------------------------------------------------------------
* Edge averaging and output
* ----------------------------------------------------------------------------
* The mirror makes each comparator rise slower than it falls. The weak
* cross-coupled pair puts every zb edge midway between one rising and one
* falling comparator edge, which holds the duty cycle near 50%.
* The pair is kept well under half the width of the inverters that drive
* it. At twice its present width it held za and zb part-way at slow with a
* 7 GHz input, because the comparator outputs do not reach the rails.
xmn1     zb      yb      vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
+ as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
xmp1     zb      yb      vddd  vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
+ as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
xmn2     za      xb      vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
+ as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
xmp2     za      xb      vddd  vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
+ as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06

xmxn1    zb      za      vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xmxp1    zb      za      vddd  vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
xmxn2    za      zb      vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xmxp2    za      zb      vddd  vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

xmn3     div4_clk zb     vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmp3     div4_clk zb     vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06
* za gets a matching inverter, so both sides of the pair see one load
xmn4     dummy   za      vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmp4     dummy   za      vddd  vddd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=4.6e-13 ad=3.4e-13 ps=4.92e-06 pd=2.68e-06

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwsp     sp        vss  3f
cwsn     sn        vss  3f
cwyb     yb        vss  2f
cwxb     xb        vss  2f
cwout    div4_clk  vss  5f

.ends hoarlo_lvlshift
