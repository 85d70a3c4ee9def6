* ============================================================================
* aid_vco.spice   Phase-integrating oscillator bench aid
* ============================================================================
* Stands in for hoarlo_vco. The phase node counts cycles (1 V a cycle), so the
* output edges follow the integral of the tuning law exactly.

.subckt aid_vco vctrl band0 band1 band2 band3 band4 vco_en ib_vco outp outn vdda vddd vss
+ fzero=4.1e9 cunit=0.053 kvco=250e6 vmid=1.25 swing=0.4 fmin=0.2e9

* band code and frequency
bcode code vss v = u(v(band0)-0.6) + 2*u(v(band1)-0.6) + 4*u(v(band2)-0.6)
+                 + 8*u(v(band3)-0.6) + 16*u(v(band4)-0.6)
bfreq freq vss v = u(v(vco_en)-0.6)
+                 * max(fmin, fzero/(1+cunit*v(code)) + kvco*(v(vctrl)-vmid)) * 1e-9

* phase in cycles
bphase vss phase i = time > 0 ? 1e9 * v(freq) : 0
cphase phase vss 1
rphase phase vss 1e15

* CML-like outputs
bp cp vss v = v(vdda) - swing/2 * (1 - tanh(3*sin(2*pi*v(phase))))
bn cn vss v = v(vdda) - swing/2 * (1 + tanh(3*sin(2*pi*v(phase))))
rp cp outp 250
rn cn outn 250

* bias and control loads
rib   ib_vco vss 15k
cvctrl vctrl vss 50f
.ends aid_vco
