* ============================================================================
* hoarlo_lpf.spice   Second-order loop filter
* ============================================================================

.subckt hoarlo_lpf vctrl c1top vss

* ----------------------------------------------------------------------------
* Zero resistor, 12.5 kohm at typical
* ----------------------------------------------------------------------------
* 48.6 squares of 260 ohm plus two 17.5 ohm heads. The margin peaks near
* 13.5 kohm with C2 at 1 pF, but 12.5 kohm centres the trimmed bandwidth on
* 2.5 MHz with the trim constant left at 700, for less than 1 deg of margin.
xr      vctrl  c1top  vss  rppd     w=2u     l=97.4u

* ----------------------------------------------------------------------------
* C1, 4 x 7.675 pF = 30.7 pF at typical
* ----------------------------------------------------------------------------
* Split because one cmim may not exceed 5625 um2. Kept at 30.7 pF, because
* the preset drives this plate too and must settle no slower.
xc1a    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1b    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1c    c1top  vss         cap_cmim w=71.48u l=71.48u
xc1d    c1top  vss         cap_cmim w=71.48u l=71.48u

* ----------------------------------------------------------------------------
* C2, 1.00 pF at typical
* ----------------------------------------------------------------------------
* The varactors and wire add 0.36 to 0.68 pF on vctrl from 1.6 to 0.9 V.
* 1 pF keeps 1 + C1/C2 at 18.5 or more with that load at every corner, a
* margin ceiling of 64 deg. 1.29 pF would be the largest for 16 at fast.
xc2     vctrl  vss         cap_cmim w=25.82u l=25.82u

.ends hoarlo_lpf
