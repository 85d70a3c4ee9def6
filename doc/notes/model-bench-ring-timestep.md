# Ring runs stopped by the time step

## 1 Failure

A vmid deck of the model bench, 16 ring runs one after the other, stopped the run of band 19 at 1.67 ns with "timestep too small" at the ring's xvco.xs2.xq1 (bench model, typical, schematic). The same deck, unchanged, had run to its end at typical in an earlier run of the bench on the same day.

## 2 Cause

ngspice does not repeat a run to the last bit here. Two runs of one deck at slow differed in the fifth digit of some operating-point voltages (xbias.okdb 2.56464e-08 against 2.56463e-08 V), and the ring frequencies of some bands by up to 0.2%, because the step sequence of a ring that starts from a kick follows such differences. A step sequence can then meet the HBT that stops the step, as in the div4 bench (sign-off notes, section 5).

## 3 Fix

A ring run that stops early runs again in a deck of its own with twice the steps a cycle, and the bench fails if that run stops too. Every other ngspice failure in a ring deck fails the bench. The run-to-run spread of 0.2% sets a floor on the frequency of one point, so the gain of each whole band is taken over points 0.15 to 0.35 V apart, with one step limit for all points of a band.

## 4 Deck that ends in an aborted job

A ring deck whose last job stopped with "timestep too small" made ngspice exit with 1 and "incomplete or empty netlist", and the bench took that as a failure of the whole deck (vmid00.sp at typical, on every run with the netlists of the loop bench's typical run). A deck that exits with 1 is now accepted when that message is the only error after its last aborted tran, and the stopped job goes to the rerun like any other. Every other error still fails the deck (tests in tests/test_model_fit.py, on a log kept in tests/cases/modelfit).
