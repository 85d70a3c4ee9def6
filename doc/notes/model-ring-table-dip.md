# Model loop running away at the low end of a band

## 1 Failure

The model bench at fast stopped with "no lock within 6000 reference cycles (cold start into mode 0)" (bench model, fast, schematic, trim constant 700). In acquisition vctrl fell below 0.1 V within 1 µs of the end of calibration and went on falling to -20 V, while the phase error stayed positive.

## 2 Cause

Band 28 at fast is nearly flat between its measured points at 0.5 V (1.9449 GHz) and 0.9 V (1.9536 GHz). The cubic spline through the vctrl term dipped between them to 1.9368 GHz at 0.65 V, so the table that the model reads fell with vctrl below 0.65 V. Once acquisition pulled vctrl into that stretch, the loop's sign was wrong and vctrl ran away. With the trim constant at 781 the first pull did not reach 0.65 V and the run locked.

## 3 Fix

The table written for the model holds every frequency at least at every frequency below it on the grid, so it never falls with vctrl (hoarlo/modelfit.py, TuningCurve.table). The gain at the lock point, which sets the bandwidth and phase margin, still comes from the spline, whose interior slope matches the measured points. A monotone interpolant in place of the spline was tried and left the gain of a made-up curve 6% off its known value, against 3% allowed by the test. The same parameter file with the held table locked every mode at fast (cold start 16.98 to 17.76 µs, Icarus, model run with the parameters of that bench run).
