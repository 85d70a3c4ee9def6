# Spur bench: drift of vctrl taken for ripple

## 1 Failure

The first spur run placed fb_clk exactly on ref_clk. vctrl drifted by about 0.6 mV a reference cycle, and the bench printed -43.8 dBc from a ripple of 2.5 mV (typical, schematic, first cut of the pump). A second version trimmed the fb_clk offset but stopped too early, and its typical result (-54.7 dBc) still carried the residual charge.

## 2 Cause

A closed loop holds the static phase at which the pump's net charge a cycle is zero. With fb_clk on ref_clk that charge was not zero, and each cycle's net charge lands on C2 as a spike that decays with R·C2 (about 26 ns). Its component at 100 MHz is about q/(pi C2) for a charge q, which is twelve times the fundamental of the staircase that the straight-line removal leaves, and the first stopping rule used the staircase. The drift of vctrl itself was also a poor guide, because the exchange of charge between C2 and C1 still settles during the first 100 ns.

## 3 Fix

The bench trims the fb_clk offset from the drift of the charge-weighted mean of c1top and vctrl, which follows the mean pump current alone. It stops when q/(pi C2) is below 5% of the ripple, and otherwise takes the complex ripple at 100 MHz to zero drift along the line through the two runs nearest it (four runs at most). The static phase, the smallest drift seen and the number of runs are printed with the spur.
