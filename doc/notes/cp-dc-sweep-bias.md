# DC sweeps of the cp bench with hoarlo_bias

## 1 Failure

With hoarlo_bias feeding the bench, the dc sweeps of vctrl with dn on and with both sides off failed at their first point ("trouble with xbias.xq1"), at typical, although a plain operating point in the same state converged (cp bench, schematic).

## 2 Cause

ngspice starts every dc sweep from scratch. The delta-Vbe core of hoarlo_bias has a second, zero-current solution, and gmin stepping from scratch does not always find the running one once the pump has changed state.

## 3 Fix

The first fix replaced the sweeps by single operating points at 21 values of vctrl, three states each. With the CMOS switch drive those operating points failed whenever the last solution was far away (note on the switch drive, section 2.3). The bench now runs three dc sweeps of vctrl from 0.5 V to vdda - 0.5 V in 25 mV steps, one for each state (both sides off, up on, dn on), before its transient. The first point of each sweep starts from scratch, and at the fast corner it converges only with the dc iteration limits raised (itl1 = 1000, itl2 = 500). The figures are read at 0.5 V, 0.95 V, vmid, 1.55 V and vdda - 0.5 V by the value of the swept source, because ngspice halves its step where a point is hard to reach. A sweep that fails leaves an ngspice error in the log, which fails the run.

## 4 Later finding

With the bias core of eight unit instances a side, the first points of these sweeps failed at fast although the message again named the bias core. The cause was three floating nodes of the pump's preset path, which are now tied (note Floating nodes of the pump and the lost operating points). Started from the zero-current state of the core by .nodeset (na and nd at 0 V, pc and pg at vdda), the bias block alone with diode loads converges to the running point at fast (schematic, 2026-12-22).
