* ============================================================================
* hoarlo_vcobuf.spice   CML buffers from ring to divider and driver
* ============================================================================

.subckt hoarlo_vcobuf inp inn ib_buf divp divn drvp drvn vdda vss

* Self-heating is off on every npn13G2 (selft=0): with it on, the model's
* thermal node goes NaN at 105 C and the transient stops.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmd    ib_buf ib_buf vss  vss   sg13_hv_nmos w=10u  l=1u ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u   $ 0.26 V overdrive at 50 uA

* ----------------------------------------------------------------------------
* Divider buffer
* ----------------------------------------------------------------------------
xq1    divn inp  tdiv vss       npn13G2 Nx=2 selft=0                 $ 1.2 mA, small input load on the ring
xq2    divp inn  tdiv vss       npn13G2 Nx=2 selft=0
xr1    vdda divn vss            rppd w=4u l=4.35u            $ 300 ohm, 0.36 V swing, flat over temperature
xr2    vdda divp vss            rppd w=4u l=4.35u
xmt1   tdiv ib_buf vss vss      sg13_hv_nmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u  $ 24x the diode, 1.2 mA

* ----------------------------------------------------------------------------
* Driver buffer
* ----------------------------------------------------------------------------
xq3    drvn inp  tdrv vss       npn13G2 Nx=2 selft=0
xq4    drvp inn  tdrv vss       npn13G2 Nx=2 selft=0
xr3    vdda drvn vss            rppd w=4u l=4.35u
xr4    vdda drvp vss            rppd w=4u l=4.35u
xmt2   tdrv ib_buf vss vss      sg13_hv_nmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u
.ends hoarlo_vcobuf
