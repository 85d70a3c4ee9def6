# Oscillator bench lost its results between runs

## 1 Failure

The first version of the vco bench printed no figures. ngspice reported "no assignment found" for every band code, and the frequency vectors stayed at zero. A later version also printed the crossing times of every run as figures (ta, tb), and a third stopped its runs before the tenth period at band 0.

## 2 Cause

Each transient analysis opens a new plot, and a vector made with let belongs to the plot that was current when it was made. The loop counters and results made after the operating point lived in that plot and disappeared from view once the first transient had run. The meas command echoes its result as "name = value", which the signoff tools read as a figure. The stop time was set from an upper bound of the frequency, so the slowest run in a band could end early.

## 3 Fix

Every vector that must survive a run is created before the first analysis, which places it in the constants plot, and is assigned as const.NAME. The meas lines are redirected to /dev/null, and a failed measurement still stops the run because the missing vector makes the next expression an error. The stop time comes from a lower bound of the run's frequency and the step limit from an upper bound. How those bounds are found is given in Oscillator bench run time, section 3.
