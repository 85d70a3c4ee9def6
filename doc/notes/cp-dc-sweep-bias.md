# DC sweeps of the cp bench with hoarlo_bias

## 1 Failure

With hoarlo_bias feeding the bench, the dc sweeps of vctrl with dn on and with both sides off failed at their first point ("trouble with xbias.xq1"), at typical, although a plain operating point in the same state converged (cp bench, schematic).

## 2 Cause

ngspice starts every dc sweep from scratch. The delta-Vbe core of hoarlo_bias has a second, zero-current solution, and gmin stepping from scratch does not always find the running one once the pump has changed state.

## 3 Fix

The bench replaces the sweeps by single operating points at 21 values of vctrl from 0.5 V to 2.0 V, three states each. Each takes about 3.5 s, so the window points are 75 mV apart to keep the bench near 5 minutes a corner. The point vmid is the 11th value, and vmid ± 0.3 V are the 7th and 15th. An operating point that fails leaves an ngspice error in the log, which fails the run. Note that the window ends are fixed at 0.5 V and 2.0 V and do not follow vdda at slow and fast.
