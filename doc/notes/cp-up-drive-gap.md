# Spur bench stops at the slow and fast corners

## 1 Up steering drive, slow corner

The up steering drive in hoarlo_cp is a differential npn13G2 pair (xqwu1, xqwu2) on a 0.5 mA tail (xmtu). Its bases are driven by upt and upb, which come from two kit inverters in series. As up rises, upb falls one inverter delay before upt rises, so both bases are low for that delay. Both transistors are off and the tail discharges tu toward ground. Both collectors rise toward vdda, both up switches turn off and nup is left with only the cascoded source. The transient of lock1.sp and lock2.sp stopped in this gap with "Timestep too small ... trouble with node xcp.upb" (tu at 0.11 V, guo at 0.17 V above vdda).

In a trial copy, a 250 fF cap_cmim from tu to vss held tu across the gap and removed the stop. A smaller on-level (load rppd 6 um instead of 7 um) was also tried, which takes the on transistor out of saturation. lock1.sp still stopped at the same node, so saturation is not the cause.

## 2 Delta-Vbe core, fast corner

The operating point of lock0.sp failed at fast ("trouble with xbias.xq1"), and this is not fixed. The facts found are listed below, and every run used the fast header and cell netlist of the failing bench.

- The same deck converges when the transient is replaced by an operating point, or when only one of the two initial conditions (vctrl, c1top) is given. Both give the same solution (vbg 1.196 V, pc 1.409 V, na 0.738 V). The failure is therefore a fragile solve, not a missing solution.
- hoarlo_bias converges alone at fast.
- It converges when the start-up device xmst or the ready-filter source xmf_src is removed. Both are loads on pc. It still fails with the gate of xmst tied to vss, the drain of xmst moved to vdda, xmst_pu shortened to 10 um, xq1 at Nx=2, or xmf_src replaced by a rhigh resistor.

No circuit cause has been isolated, so hoarlo_bias.spice is left unchanged. With the trial capacitor in the pump the fast run completes, which shows again how fragile the solve is. It is not a fix.

## 3 Trial with a tail capacitor

The spur bench was run on the trial copy of the pump (hoarlo_bias unchanged). The results are listed in the table below.

| corner  | spur (dBc) | static phase (ps) | kvco (MHz/V) | vlock (V) | icp code |
|---------|------------|-------------------|--------------|-----------|----------|
| slow    | -72.34     | -185.9            | 492.7        | 1.3934    | 14       |
| typical | -72.00     | -132.8            | 500.3        | 1.3036    | 14       |
| fast    | -99.18     | -87.8             | 470.3        | 1.3079    | 15       |

Both stops are gone, but the capacitor moves the typical figures from -83.9 dBc and -66 ps to -72.0 dBc and -132.8 ps. The capacitor slows the up edge, so it was not taken into the pump. The drive of section 1 has since been replaced by the CMOS switch drive, in which both outputs come from one node through matched paths and no tail node is left (note on the switch drive).
