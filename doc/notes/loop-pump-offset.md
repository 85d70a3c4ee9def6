# Static phase offset from the pump

## 1 Failure

The settling run at typical (transistor bias, detector, pump and filter, with the oscillator and dividers as the phase-domain aid) did not lock. After the 0.5 ns step the phase error settled at +152 ps (fb_clk late) with a spread of 3.7 ps, against the 100 ps limit on the mean. The same loop with the pump and filter as bench aids and the transistor detector settled at +22.8 ps and locked, so the pump adds about 130 ps.

## 2 Cause

In lock the up and dn charges of a cycle must cancel, so a pump that delivers less up charge than dn charge for equal pulses is balanced by a reference that leads. The up and dn level shifters in hoarlo_cp are one cell whose two outputs are not complementary in timing. The up switch is driven from qb, which rises through the weak cross-coupled PMOS (0.5 µm wide, 0.45 µm long), so the up switch turns on late and off early. The dn switch is driven from q, which falls through the strong NMOS, so the dn switch turns on early and off late. Every up pulse is shortened and every dn pulse stretched by about the PMOS rise time. This reading of the netlist fits the sign and size of the offset, and has not been isolated in a run of the pump alone.

## 3 Fix

The up and dn paths must be matched and complementary, with both switches driven from edges of the same polarity through equal stages. The pump was then revised (cascoded shifter, latch PMOS 3 µm wide, qb taken from q through an inverter), which shortens the slow edge but leaves the up switch one stage behind the dn switch. The settling run with that revision (band 6, pump code 14, vctrl 1.348 V) settled at -200 ps (fb_clk early) with a spread of 2.5 ps and no slip, so the offset changed sign and is still twice the 100 ps limit. The pump's up and dn charge per pulse were then measured against each other on the pump bench (82 ps at typical and 177 ps at slow with the current-mode drive that followed this revision), and both switch pairs are now driven by two copies of one CMOS cell (see the note on the pump's switch drive). With that drive the settling run at typical settled at +10.0 ps (bench loop, typical, 2026-12-21, schematic), and the spur bench at typical finds 0.3 ps of static phase.
