* ============================================================================
* hoarlo_lpf.spice   Second-order loop filter
* ============================================================================

.subckt hoarlo_lpf vctrl c1top vss

* ----------------------------------------------------------------------------
* Zero resistor, 12.1 kohm at typical
* ----------------------------------------------------------------------------
* 46.6 squares of 260 ohm plus two 17.5 ohm heads
xr      vctrl  c1top  vss  rppd     w=2u     l=93.4u

* ----------------------------------------------------------------------------
* C1, 4 x 7.675 pF = 30.7 pF at typical
* ----------------------------------------------------------------------------
* split because one cmim may not exceed 5625 um2
xc1a    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1b    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1c    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1d    c1top  vss         cap_cmim w=71.48u l=71.48u

* ----------------------------------------------------------------------------
* C2, 2.36 pF at typical
* ----------------------------------------------------------------------------
xc2     vctrl  vss         cap_cmim w=39.61u l=39.61u

.ends hoarlo_lpf
