* ============================================================================
* aid_lpf.spice   Ideal loop filter bench aid
* ============================================================================

.subckt aid_lpf vctrl c1top vss rzero=12.5k cone=30.7p ctwo=1.0p
rz  vctrl c1top rzero
c1  c1top vss   cone
c2  vctrl vss   ctwo
.ends aid_lpf
