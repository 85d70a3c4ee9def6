* ============================================================================
* hoarlo_cmldiv2.spice   HBT CML master-slave divide-by-2
* ============================================================================

.subckt hoarlo_cmldiv2 inp inn outp outn ib_div vdda vss

* slave outputs           outp, outn
* slave tail              slave_tail
* slave data emitters     slave_data
* slave hold emitters     slave_hold
* master outputs          master_qp, master_qn
* master tail             master_tail
* clock to both latches   clkp, clkn

* Self-heating is off on every npn13G2 (selft=0). With it on, the model's
* thermal node goes NaN in the chain's first transient and the run stops.
* No device here dissipates more than 0.7 mW, about 2 K of rise.

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------
* ib_div times the rppd puts about 0.18 V across every rsil emitter resistor.
* The tail currents then go as 1/rsil and the swing follows the rppd, which
* holds it at 0.35 V over corners and temperature where rsil alone moves 40%.
xqref    ib_div  ib_div  ref_e   vss  npn13G2 Nx=1 selft=0
xrref    ref_e   vss     vss          rppd w=1u   l=14u
xcref    ib_div  vss                  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Clock followers
* ----------------------------------------------------------------------------
* One Vbe down, so the clock pairs sit below the data pairs. Each follower
* runs 0.19 mA to slew its two clock-pair bases well past 6 GHz.
xqfp     vdda    inp     clkp    vss  npn13G2 Nx=1 selft=0
xqfn     vdda    inn     clkn    vss  npn13G2 Nx=1 selft=0
xqfsp    clkp    ib_div  fsp_e   vss  npn13G2 Nx=2 selft=0
xqfsn    clkn    ib_div  fsn_e   vss  npn13G2 Nx=2 selft=0
xrfsp    fsp_e   vss     vss          rsil w=0.5u l=62u
xrfsn    fsn_e   vss     vss          rsil w=0.5u l=62u

* ----------------------------------------------------------------------------
* Master latch, transparent while inp is low
* ----------------------------------------------------------------------------
* 0.38 mA. Its noise is sampled while its outputs are settled and never
* reaches the output edge, so it is sized for speed alone.
xrmp     vdda    master_qp  vss       rsil w=0.5u l=66u
xrmn     vdda    master_qn  vss       rsil w=0.5u l=66u
xqmdp    master_qn  outn    master_data  vss  npn13G2 Nx=1 selft=0
xqmdn    master_qp  outp    master_data  vss  npn13G2 Nx=1 selft=0
xqmhp    master_qn  master_qp  master_hold  vss  npn13G2 Nx=1 selft=0
xqmhn    master_qp  master_qn  master_hold  vss  npn13G2 Nx=1 selft=0
xqmcd    master_data  clkn  master_tail  vss  npn13G2 Nx=1 selft=0
xqmch    master_hold  clkp  master_tail  vss  npn13G2 Nx=1 selft=0
xqmt     master_tail  ib_div  mt_e   vss  npn13G2 Nx=4 selft=0
xrmt     mt_e    vss     vss          rsil w=0.5u l=31u

* ----------------------------------------------------------------------------
* Slave latch, transparent while inp is high
* ----------------------------------------------------------------------------
* The slave alone turns noise into jitter, in proportion to its output load
* over its tail current squared. Its devices are Nx=1, the kit's smallest
* npn13G2, and it runs 0.42 mA against the master's 0.38 mA, so its load
* resistors are the shortest in the cell for the same 0.35 V swing.
*
* Load on outp (and outn), slave transparent at the crossing:
*   own load resistor end (rsil, 60 um)         2.9 fF
*   own data and hold collectors                2.8 fF
*   own hold-pair base                          3.6 fF
*   master data-pair base (xqmdn)               3.6 fF
*   wire estimate inside the cell (cwop)        5.0 fF
*   next stage clock follower base              1.9 fF
*   or hoarlo_lvlshift follower base            1.9 fF
*   wire to the next stage (cwd2p, cwd4p)       8.0 fF
xrsp     vdda    outp    vss          rsil w=0.5u l=60u
xrsn     vdda    outn    vss          rsil w=0.5u l=60u
xqsdp    outn    master_qp  slave_data  vss  npn13G2 Nx=1 selft=0
xqsdn    outp    master_qn  slave_data  vss  npn13G2 Nx=1 selft=0
xqshp    outn    outp    slave_hold  vss  npn13G2 Nx=1 selft=0
xqshn    outp    outn    slave_hold  vss  npn13G2 Nx=1 selft=0
xqscd    slave_data  clkp  slave_tail  vss  npn13G2 Nx=1 selft=0
xqsch    slave_hold  clkn  slave_tail  vss  npn13G2 Nx=1 selft=0
xqst     slave_tail  ib_div  st_e   vss  npn13G2 Nx=4 selft=0
xrst     st_e    vss     vss          rsil w=0.5u l=28u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwop     outp       vss  5f
cwon     outn       vss  5f
cwmp     master_qp  vss  3f
cwmn     master_qn  vss  3f
cwcp     clkp       vss  4f
cwcn     clkn       vss  4f

.ends hoarlo_cmldiv2
