# Run time of the whole transistor loop

## 1 Failure

The whole transistor loop does not fit the 30-minute aim for one corner. At typical the 1.2 µs main run took 193,457 accepted time steps with none rejected, at 4.2 Newton iterations and 24.7 ms of CPU a step, which is 81 CPU minutes. With its six probes the bench took 83.5 CPU minutes. This is inside the 20 to 160 minutes that the design review estimated, and close to the 120-minute limit of CI once three corners share the machine.

## 2 Cause

The step is held at 6.25 ps (50 points a 3.2 GHz cycle) for the whole run, so the step count is fixed by the run length. The cost of a step is set by the PSP evaluations of every MOS device, including the static ones in the bias block and the pump's control shifters and the kit standard cells of the detector and divider. The run has 3519 circuit equations. The costs of a step measured on the way show where the time goes.

| run | CPU per step |
|---|---|
| every block as a bench aid | 0.12 ms |
| transistor detector, every other block an aid | 3.8 ms |
| oscillator, buffer, CML divider, level shifter and driver on transistors, probe | 4 to 8 ms |
| transistor bias, detector, pump and filter with the phase-domain oscillator and divider aid | 7.8 ms |
| whole top level, 1.2 µs | 24.7 ms |

## 3 Fix

Two runs stand in at every corner, as the specification allows. The settling run keeps the bias, receiver, detector, pump and filter on transistors and replaces the oscillator, buffer, dividers, level shifter and driver by one phase-domain aid whose gain and lock point are fitted by probes of the transistor oscillator at that corner, so the step can be 20 ps. The short run is ten reference cycles of the whole transistor loop started in lock, which checks the count of 32 oscillator cycles a reference cycle and the sign of the correction. The whole run stays available as a long run of the loop bench (`--run whole`).
