* ============================================================================
* hoarlo_cp.spice   Charge pump with CMOS steering drives
* ============================================================================

.subckt hoarlo_cp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5
+ vbg ib_cp vctrl c1top vdda vddd vss

* ----------------------------------------------------------------------------
* Level shifter for static controls, vddd to vdda
* ----------------------------------------------------------------------------
* Both outputs are taken from node a, whose falling edge is the fast one, so
* every switch turns on quickly and turns off on the slow rise of a. The
* pull-downs are wide because hv NMOS see only vddd on the gate.
.subckt shift in q qb vdda vddd vss
xinv in_b in vddd vss sg13g2_inv_1
xmn1     a      in     vss    vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmn2     b      in_b   vss    vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
* weak cross-coupled pair so that 1.14 V on the pull-downs still flips it
xmp1     a      b      vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmp2     b      a      vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmqp     q      a      vdda   vdda sg13_hv_pmos w=6u    l=0.45u as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
xmqn     q      a      vss    vss  sg13_hv_nmos w=3u    l=0.45u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
xmqbp    qb     q      vdda   vdda sg13_hv_pmos w=6u    l=0.45u as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
xmqbn    qb     q      vss    vss  sg13_hv_nmos w=3u    l=0.45u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
.ends shift

* ----------------------------------------------------------------------------
* Switch drive, vddd pulse to vdda true and complement
* ----------------------------------------------------------------------------
* Both outputs come from node a, which falls through the lv pull-down as soon
* as in rises. The complement path starts with an inverter and the true path
* with a pass gate of about the same delay, and cross-coupled keepers hold
* each pair of stages crossing near mid-rail. up and dn use this same cell,
* so both switch pairs change over on the same edge polarity.
.subckt steer in t c vcas vdda vddd vss
xinv     in_b   in     vddd   vss  sg13g2_inv_1
xmn1     x1     in     vss    vss  sg13_lv_nmos w=4u    l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; thin oxide, full vddd overdrive
xmn2     x2     in_b   vss    vss  sg13_lv_nmos w=4u    l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmk1     a      vcas   x1     vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; cascode, holds x1 near vddd
xmk2     b      vcas   x2     vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmp1     a      b      vdda   vdda sg13_hv_pmos w=3u    l=0.45u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 ; a quarter of the pull-down at slow
xmp2     b      a      vdda   vdda sg13_hv_pmos w=3u    l=0.45u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
* first stage, light load on a
xmc1p    c1     a      vdda   vdda sg13_hv_pmos w=2u    l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmc1n    c1     a      vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmgn     a      vdda   t1     vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmgp     a      vss    t1     vdda sg13_hv_pmos w=2u    l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* second stage
xmc2p    c2     c1     vdda   vdda sg13_hv_pmos w=4u    l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmc2n    c2     c1     vss    vss  sg13_hv_nmos w=2u    l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmt2p    t2     t1     vdda   vdda sg13_hv_pmos w=4u    l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmt2n    t2     t1     vss    vss  sg13_hv_nmos w=2u    l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmk2cp   c2     t2     vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmk2cn   c2     t2     vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xmk2tp   t2     c2     vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmk2tn   t2     c2     vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06

* output stage
xmc3p    c      t2     vdda   vdda sg13_hv_pmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmc3n    c      t2     vss    vss  sg13_hv_nmos w=4u    l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmt3p    t      c2     vdda   vdda sg13_hv_pmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmt3n    t      c2     vss    vss  sg13_hv_nmos w=4u    l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmk3cp   c      t      vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmk3cn   c      t      vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xmk3tp   t      c      vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmk3tn   t      c      vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06

* wire estimates
cwa      a      vss    2f
cwt      t      vss    3f
cwc      c      vss    3f
.ends steer

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* cp_en gates up and dn ahead of the switch drives, so both stay matched
xand_up  upg    up     cp_en  vddd vss sg13g2_and2_1
xand_dn  dng    dn     cp_en  vddd vss sg13g2_and2_1

* identical drives, t high and c low while the input is high
xdrv_up  upg    gut    guc    vcas   vdda vddd vss steer
xdrv_dn  dng    gdt    gdc    vcas   vdda vddd vss steer

xls_pre preset_en qp qbp vdda vddd vss shift
xls_ps0 psel0 qs0 qbs0 vdda vddd vss shift
xls_ps1 psel1 qs1 qbs1 vdda vddd vss shift
xls_c0 icp0 qc0 qbc0 vdda vddd vss shift
xls_c1 icp1 qc1 qbc1 vdda vddd vss shift
xls_c2 icp2 qc2 qbc2 vdda vddd vss shift
xls_c3 icp3 qc3 qbc3 vdda vddd vss shift
xls_c4 icp4 qc4 qbc4 vdda vddd vss shift
xls_c5 icp5 qc5 qbc5 vdda vddd vss shift

* ----------------------------------------------------------------------------
* Bias from ib_cp
* ----------------------------------------------------------------------------
* 50 uA diode, mirrored at 25, 10 and 5 uA
xmib     ib_cp  ib_cp  vss    vss  sg13_hv_nmos w=10u   l=1u    as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xmtd     tdn    ib_cp  vss    vss  sg13_hv_nmos w=5u    l=1u    as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
xmtr     tref   ib_cp  vss    vss  sg13_hv_nmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmpbs    pbias  ib_cp  vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmpb     pbias  pbias  vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* Drive cascode gate one hv Vgs above vddd, so the lv pull-downs of the
* switch drives never see much more than vddd. Its 5 uA returns into vddd.
xmvcs    vcas   pbias  vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmvcd    vcas   vcas   vddd   vss  sg13_hv_nmos w=10u   l=1u    as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xcvcs    vcas   vss    cap_cmim w=15u l=15u

* cascode gates, 0.25 V across each current source
xmcps    vcp    ib_cp  vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmcpd    vcp    vcp    ncp    vdda sg13_hv_pmos w=2.5u  l=0.5u  as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06
xrcp vdda ncp vss rppd w=1u l=193.2u
xmcns    vcn    pbias  vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmcnd    vcn    vcn    ncn    vss  sg13_hv_nmos w=5u    l=0.5u  as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
xrcn ncn vss vss rppd w=1u l=193.2u
* The cascode gates carry the drain capacitance of every unit cascode, and
* the dump node swings while one side is on. Both gates are bypassed so that
* the dump node does not move the dn current during a pulse.
xcvcn    vcn    vss    cap_cmim w=36u l=36u
xcvcp    vcp    vdda   cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Reference, vbg over the tap ladder
* ----------------------------------------------------------------------------
* The ladder is 75 kohm of rppd, so Iref = vbg / 75 kohm = 16 uA and the
* taps sit at 0.375, 0.521 and 0.667 of vbg.
xmr1     ra     vbg    tref   vss  sg13_hv_nmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmr2     rg     top    tref   vss  sg13_hv_nmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmr3     ra     ra     vdda   vdda sg13_hv_pmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmr4     rg     ra     vdda   vdda sg13_hv_pmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xcr rg vss cap_cmim w=15u l=15u
* wide follower keeps rg below vdda - 0.3 V at the slow corner
xmf      pd0    rg     top    vss  sg13_hv_nmos w=40u   l=1u    as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05

xrl4 top thi vss rppd w=1u l=96.46u
xrl3 thi tmid vss rppd w=1u l=42.05u
xrl2 tmid tlo vss rppd w=1u l=42.05u
xrl1 tlo vss vss rppd w=1u l=108.55u

* ----------------------------------------------------------------------------
* Unit stacks, 4 uA a unit
* ----------------------------------------------------------------------------
* lv sources under hv cascodes: the lv devices never see more than 0.5 V
xmpr     xr0    pd0    vdda   vdda sg13_lv_pmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 m=4
xmprc    pd0    vcp    xr0    vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmpv     xv0    pd0    vdda   vdda sg13_lv_pmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 m=4
xmpvc    vbn    vcp    xv0    vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmnvc    vbn    vcn    xv1    vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmnv     xv1    vbn    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4

* ----------------------------------------------------------------------------
* Code switches
* ----------------------------------------------------------------------------
* Each bit switches the gates of its units between vbn and vss, so no
* switch sits in the output path.
xmg0     g0     qc0    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz0     g0     qbc0   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmg1     g1     qc1    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz1     g1     qbc1   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmg2     g2     qc2    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz2     g2     qbc2   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmg3     g3     qc3    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz3     g3     qbc3   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmg4     g4     qc4    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz4     g4     qbc4   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmg5     g5     qc5    vbn    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmz5     g5     qbc5   vss    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* ----------------------------------------------------------------------------
* dn current DAC
* ----------------------------------------------------------------------------
xmd0     d0     g0     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=1
xmdc0    ndac   vcn    d0     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=1
xmd1     d1     g1     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
xmdc1    ndac   vcn    d1     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
xmd2     d2     g2     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmdc2    ndac   vcn    d2     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmd3     d3     g3     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=8
xmdc3    ndac   vcn    d3     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=8
xmd4     d4     g4     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=16
xmdc4    ndac   vcn    d4     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=16
xmd5     d5     g5     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=32
xmdc5    ndac   vcn    d5     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=32

* ----------------------------------------------------------------------------
* dn isolation cascode
* ----------------------------------------------------------------------------
* The 63 unit cascode drains sit on ndac behind one cascode, so ndn carries
* little capacitance and trades no charge with vctrl at a changeover. Its gate
* sits one Vgs above 0.5 V at the code 25 density, so ndac stays near 0.5 V.
xmiso    ndn    giso   ndac   vss  sg13_hv_nmos w=40u   l=0.45u as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05 ; 6 uA/um at code 63
xmisb    giso   pbias  vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; 5 uA
xmisd    giso   giso   nis    vss  sg13_hv_nmos w=2u    l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; density of xmiso at code 25
xris nis vss vss rppd w=1u l=386.4u
xcis     giso   vss    cap_cmim w=15u l=15u
cwdac    ndac   vss    10f

* ----------------------------------------------------------------------------
* up current DAC
* ----------------------------------------------------------------------------
* 63 up units of 4 uA, each under its own cascode at the vcp diode's
* density, mirror the dn DAC. Each bit switches the gates of its units
* between vbpm and vdda, so vbpm sets one unit's current and does not move
* with the code: a code change only charges the new units' gates from vbpm,
* which its master restores as vbn's restores the dn units. The units'
* total gate area equals that of the single up source before.
xmp0     p0     h0     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=1
xmpc0    nup    vcp    p0     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=1
xmp1     p1     h1     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
xmpc1    nup    vcp    p1     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=2
xmp2     p2     h2     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmpc2    nup    vcp    p2     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmp3     p3     h3     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=8
xmpc3    nup    vcp    p3     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=8
xmp4     p4     h4     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=16
xmpc4    nup    vcp    p4     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=16
xmp5     p5     h5     vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=32
xmpc5    nup    vcp    p5     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=32
xmh0     h0     qbc0   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy0     h0     qc0    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmh1     h1     qbc1   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy1     h1     qc1    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmh2     h2     qbc2   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy2     h2     qc2    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmh3     h3     qbc3   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy3     h3     qc3    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmh4     h4     qbc4   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy4     h4     qc4    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmh5     h5     qbc5   vbpm   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmy5     h5     qc5    vdda   vdda sg13_hv_pmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* ----------------------------------------------------------------------------
* Quiet copy of the vbn master
* ----------------------------------------------------------------------------
* vbr equals vbn at DC but carries no switched gates, so a code change does
* not disturb the replica and the up masters' sinks, which hang on it.
xmpv2    xv2    pd0    vdda   vdda sg13_lv_pmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 m=4
xmpvc2   vbr    vcp    xv2    vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmnvc2   vbr    vcn    xv3    vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmnv2    xv3    vbr    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4

* ----------------------------------------------------------------------------
* up masters
* ----------------------------------------------------------------------------
* Each master is a cascoded diode of four up units. It takes five dn units
* from vbr less the trim current, which the replica amplifier sets through
* vt. The main master (vbpm) feeds the DAC's gate switches, the replica
* master (vbpr) the replica alone, so the replica never sees a code change.
* Both are drawn alike and carry the same currents, so vbpm equals vbpr.
xma      xa     vbpm   vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmac     vbpm   vcp    xa     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmat     vbpm   vt     vdda   vdda sg13_hv_pmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; trim, about one unit
xmas     vbpm   vcn    sa     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=5
xman     sa     vbr    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=5
xmb      xb     vbpr   vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmbc     vbpr   vcp    xb     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmbt     vbpr   vt     vdda   vdda sg13_hv_pmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; trim, about one unit
xmbs     vbpr   vcn    sb     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=5
xmbn     sb     vbr    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=5

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* Four up units on vbpr and four dn units on vbr meet at rep, each through
* copies of its side's cascodes and switch at the density of code 25, which
* the amplifier below holds at vctrl. Ten dn units held off carry the off
* units' leakage of a mid code (about code 17), 0.2% of a unit each at the
* slow corner; they sit on rdac without a cascode, because a floating node
* between an off unit and its cascode left the cp bench's first operating
* point at fast unconverged. The up side's off units leak 40 times less.
xmrp     rp     vbpr   vdda   vdda sg13_lv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmrpc    rup    vcp    rp     vdda sg13_hv_pmos w=2u    l=0.5u  as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 m=4
xmrsu    rep    vss    rup    rup  sg13_hv_pmos w=1.28u l=0.45u as=4.352e-13 ad=4.352e-13 ps=3.24e-06 pd=3.24e-06 ; copy of xmsuo, held on
xmrn     rn     vbr    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmrnc    rdac   vcn    rn     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmrio    rdn    giso   rdac   vss  sg13_hv_nmos w=6.4u  l=0.45u as=2.176e-12 ad=2.176e-12 ps=1.348e-05 pd=1.348e-05 ; copy of xmiso
xmrsd    rep    vdda   rdn    vss  sg13_hv_nmos w=1.28u l=0.45u as=4.352e-13 ad=4.352e-13 ps=3.24e-06 pd=3.24e-06 ; copy of xmsdo, held on
xmrno    rdac   vss    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=10 ; held off
* the loop's dominant pole
xcrep    rep    vss    cap_cmim w=30u l=30u

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* vt falls with rep - vctrl, the trim current rises and the up units weaken.
* NMOS and PMOS pairs in parallel cover rep and vctrl from 0.5 V to
* vdda - 0.5 V, and the PMOS pair returns its share through the NMOS pair's
* load, so the stage costs only its two tails. Its output current goes into
* the diode xmvd, which carries one dn unit at rest, so vt is a low
* impedance and rep is the loop's only slow node.
xmrnt    rnt    ib_cp  vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; 5 uA
xmra1    rld    vctrl  rnt    vss  sg13_hv_nmos w=1u    l=4u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; long, low gm
xmra2    vt     rep    rnt    vss  sg13_hv_nmos w=1u    l=4u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmra3    rld    rld    vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmra4    vt     rld    vdda   vdda sg13_hv_pmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmrpt    rpt    pbias  vdda   vdda sg13_hv_pmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; 2.5 uA
xmrb1    rbd    vctrl  rpt    vdda sg13_hv_pmos w=1u    l=4u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmrb2    rbv    rep    rpt    vdda sg13_hv_pmos w=1u    l=4u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmrb3    rbd    rbd    vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmrb4    rbv    rbv    vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmrb5    vt     rbd    vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmrb6    rld    rbv    vss    vss  sg13_hv_nmos w=1u    l=1u    as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmvd     vt     vt     vdda   vdda sg13_hv_pmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; drawn as the trims
xmvc     vt     vcn    tb     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmvn     tb     vbr    vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
cwrep    rep    vss    5f

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Gates swing rail to rail on vdda, so an idle switch is off at both window
* ends. Both pairs are 8 um, so both drives see the same load and the up
* pair drops half as much as at 4 um, which keeps the up cascodes out of
* triode at vdda - 0.5 V at code 25. The up switches sit in their own well
* tied to nup to drop the body effect.
xmsuo    vctrl  guc    nup    nup  sg13_hv_pmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmsud    dump   gut    nup    nup  sg13_hv_pmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmsdo    vctrl  gdt    ndn    vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmsdd    dump   gdc    ndn    vss  sg13_hv_nmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
* The dn pair conducts only near the top of its gate swing, so it breaks
* before it makes and ndn would be discharged into vctrl. This load holds the
* dn dump switch on until the output switch conducts. Only gdc carries it.
xcgdc    gdc    vss    cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* Dump amplifier, unity gain
* ----------------------------------------------------------------------------
* NMOS and PMOS input pairs in parallel cover vctrl from 0.5 V to vdda - 0.5 V
xmda1    da     dump   tdn    vss  sg13_hv_nmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmda2    dg     vctrl  tdn    vss  sg13_hv_nmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmda3    da     da     vdda   vdda sg13_hv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmda4    dg     da     vdda   vdda sg13_hv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmtp     tp     pbias  vdda   vdda sg13_hv_pmos w=10u   l=1u    as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xmdb1    nbd    dump   tp     vdda sg13_hv_pmos w=8u    l=1u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmdb2    nbv    vctrl  tp     vdda sg13_hv_pmos w=8u    l=1u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmdb3    nbd    nbd    vss    vss  sg13_hv_nmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdb4    nbv    nbv    vss    vss  sg13_hv_nmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdb5    dg     nbd    vss    vss  sg13_hv_nmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdb6    pv     nbv    vss    vss  sg13_hv_nmos w=2u    l=1u    as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmdb7    pv     pv     vdda   vdda sg13_hv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmdb8    dg     pv     vdda   vdda sg13_hv_pmos w=4u    l=1u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

* 8x the load, so dg rests at da with Icp = 100 uA
xmo      dump   dg     vdda   vdda sg13_hv_pmos w=32u   l=1u    as=1.088e-11 ad=1.088e-11 ps=6.468e-05 pd=6.468e-05
* Miller capacitor with its zero resistor, about 1 / gm of xmo
xcc dump ncc cap_cmim w=26u l=26u
xrz ncc dg vss rppd w=2u l=7.45u
xcd dump vss cap_cmim w=26u l=26u

* The sink is a copy of the DAC plus 25 uA, so the amplifier can take the
* whole up current while dn is steered to vctrl. With 12.5 uA the amplifier
* oscillated at about 11 MHz while dn was on at code 32 (typical).
xmox     dump   ib_cp  vss    vss  sg13_hv_nmos w=5u    l=1u    as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
xmo0     o0     g0     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=1
xmoc0    dump   vcn    o0     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=1
xmo1     o1     g1     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
xmoc1    dump   vcn    o1     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=2
xmo2     o2     g2     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmoc2    dump   vcn    o2     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=4
xmo3     o3     g3     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=8
xmoc3    dump   vcn    o3     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=8
xmo4     o4     g4     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=16
xmoc4    dump   vcn    o4     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=16
xmo5     o5     g5     vss    vss  sg13_lv_nmos w=4u    l=2u    as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=32
xmoc5    dump   vcn    o5     vss  sg13_hv_nmos w=4u    l=0.5u  as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 m=32

* ----------------------------------------------------------------------------
* Preset tap select
* ----------------------------------------------------------------------------
* 01 low, 10 high, 00 and 11 mid. Every code turns both switches of one
* stack off, so a third switch ties each midpoint to its tap while its vtap
* side is off. A floating midpoint made the operating point fail.
xmsl1    tlo    qs0    n1     vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsl2    n1     qbs1   vtap   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsl3    n1     qs1    tlo    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; as xmsl1, holds n1
xmsh1    thi    qs1    n2     vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsh2    n2     qbs0   vtap   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsh3    n2     qs0    thi    vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; as xmsh1, holds n2
xmsm1    tmid   qbs0   n3     vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsm2    n3     qbs1   vtap   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsm5    n3     qs1    tmid   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; as xmsm1, holds n3
xmsm3    tmid   qs0    n4     vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsm4    n4     qs1    vtap   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmsm6    n4     qbs1   tmid   vss  sg13_hv_nmos w=1u    l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; as xmsm3, holds n4

* ----------------------------------------------------------------------------
* Preset buffer, gain 2
* ----------------------------------------------------------------------------
* PMOS input because the taps are 0.45 to 0.8 V. Outputs are 10x the
* diodes for 400 uA of drive into C1, and the stage is off unless
* preset_en is high.
xmpe     pe0    qbp    vdda   vdda sg13_hv_pmos w=8u    l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmpt     pt     pbias  pe0    vdda sg13_hv_pmos w=16u   l=1u    as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
* tail held at vss while off, else only leakage sets it
xmpz0    pe0    qbp    vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; minimum, only discharges pe0
xmpz1    pt     qbp    vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; minimum, only discharges pt
xmpa     pa     vtap   pt     vdda sg13_hv_pmos w=16u   l=1u    as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
xmpb2    pbn    vfb    pt     vdda sg13_hv_pmos w=16u   l=1u    as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
xmna     pa     pa     vss    vss  sg13_hv_nmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmnb     pbn    pbn    vss    vss  sg13_hv_nmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmno     pout   pa     vss    vss  sg13_hv_nmos w=80u   l=2u    as=2.72e-11 ad=2.72e-11 ps=0.0001607 pd=0.0001607
xmnm     pm     pbn    vss    vss  sg13_hv_nmos w=8u    l=2u    as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xmpm     pm     pm     vdda   vdda sg13_hv_pmos w=16u   l=2u    as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
xmpo     pout   pm     vdda   vdda sg13_hv_pmos w=160u  l=2u    as=5.44e-11 ad=5.44e-11 ps=0.0003207 pd=0.0003207
xmoa     pa     qbp    vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xmob     pbn    qbp    vss    vss  sg13_hv_nmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xmom     pm     qp     vdda   vdda sg13_hv_pmos w=0.5u  l=0.45u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xrf1 pout vfb vss rppd w=1u l=386.6u
xrf2 vfb vss vss rppd w=1u l=386.6u

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
* full transmission gates pass 0.9 to 1.6 V and block with vdda-level gates
xmtvn    vctrl  qp     pout   vss  sg13_hv_nmos w=10u   l=0.45u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xmtvp    vctrl  qbp    pout   vdda sg13_hv_pmos w=20u   l=0.45u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
xmtcn    c1top  qp     pout   vss  sg13_hv_nmos w=20u   l=0.45u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
xmtcp    c1top  qbp    pout   vdda sg13_hv_pmos w=40u   l=0.45u as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05

.ends hoarlo_cp
