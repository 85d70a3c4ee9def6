* ============================================================================
* aid_cp.spice   Charge pump and preset bench aid
* ============================================================================

.subckt aid_cp up dn cp_en preset_en psel0 psel1 icp0 icp1 icp2 icp3 icp4 icp5
+ vbg ib_cp vctrl c1top vdda vddd vss istep=4u vmid=1.25 vtrim=0.35 rpreset=1k

* current code
bcode code vss v = u(v(icp0)-0.6) + 2*u(v(icp1)-0.6) + 4*u(v(icp2)-0.6)
+                 + 8*u(v(icp3)-0.6) + 16*u(v(icp4)-0.6) + 32*u(v(icp5)-0.6)

* pump, smooth in up and dn so that short pulses keep their charge
bpump vss vctrl i = istep * v(code) * u(v(cp_en)-0.6)
+                 * (0.5*(1+tanh((v(up)-0.6)/0.05)) - 0.5*(1+tanh((v(dn)-0.6)/0.05)))

* preset taps on vctrl and c1top
btap tap vss v = vmid - vtrim*u(v(psel0)-0.6) + vtrim*u(v(psel1)-0.6)
bpv  vss vctrl i = u(v(preset_en)-0.6) * (v(tap)-v(vctrl)) / rpreset
bpc  vss c1top i = u(v(preset_en)-0.6) * (v(tap)-v(c1top)) / rpreset

* bias loads
rib  ib_cp vss 15k
cup  up vss 5f
cdn  dn vss 5f
.ends aid_cp
