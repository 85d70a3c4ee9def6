# Model bench time with the temperature hold

## 1 Failure

With the temperature hold, the model bench took more than half of its 30-minute time-out at both corners where the hold runs. The runs below were made with `signoff sim signoff/hoarlo.toml model --corner CORNER -j 1` on 2026-12-21, with a load average of about 9 on 8 cores. The base run is the same bench without the hold, on the same day and load.

| run | wall time | CPU minutes | of which the hold |
|---|---|---|---|
| slow, without the hold | 9.6 min | 10.4 | |
| slow | 17.4 min | 19.3 | 7.8 |
| fast | 24.1 min | 23.0 | 13.6 |
| typical, where the hold does not run | 25.7 min | 17.2 | |

## 2 Cause

The hold fits the ring a second time at the other end of the temperature range, with as many ring runs as the fit at the corner's own temperature: every band at vmid (32 jobs, because the band search at the other end may visit any band) and the whole bands at every point (32 jobs). At slow these took 2.7 and 3.6 minutes and the eight sweeps in Icarus 1.1 minutes. At fast and 105 °C, 8 of the vmid jobs and 3 of the shape jobs stopped with "timestep too small" at an HBT (xbias.xq1, xvco.xs2.xq1) and ran again at twice the steps a cycle, as the bench does for any ring job that stops, so the vmid part took 7.3 minutes and the shape part 4.7.

## 3 Fix

The bench's time-out is 60 minutes, at least twice the longest loaded run. That run is the one at typical (25.7 minutes, 8.3 CPU minutes of it for the jitter estimate), whose wall time grew with the load alone, and fast with the hold comes next (24.1 minutes). The stops at fast and 105 °C are solver stops at idle-looking HBTs of the kind listed under the open solver setting, and the reruns found every frequency.
