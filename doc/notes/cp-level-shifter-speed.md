# Pulse width through the up and dn level shifters

## 1 Failure

In the cp bench at typical (schematic), the first level shifters lost every up pulse up to 320 ps, and a 520 ps up pulse delivered 195 ps more charge than the same dn pulse.

## 2 Cause

The pull-downs are hv NMOS driven from vddd, so they have about 0.5 V of overdrive and fight the cross-coupled PMOS before the latch flips. The complementary output was taken from the slow node b, so the up switch turned on late.

## 3 Fix

Both outputs now come from node a, which falls fast, and the pull-downs and output inverters were widened. This is not enough. The cp bench (schematic) gives the following for the 520 ps test pulses.

| corner | shortest up pulse passed | 520 ps up pulse stretched by | 520 ps dn pulse stretched by |
|---|---|---|---|
| typical | 320 ps | 408 ps | 178 ps |
| slow | 520 ps | -327 ps | -525 ps |

At the slow corner the dn pulse delivers no charge at all. The shifters stay open against the 200 to 300 ps PFD reset delay and against the spur.

A shifter with lv input devices under hv cascodes was tried again with the cascode gates tied to vddd, which leaves no floating bias node. It converged, but in a shifter-only run the hv cascodes with 1.2 V on their gates limited the pull-down, and the output turned on 510 ps (fast) to 1000 ps (slow) after the input, with up to 530 ps of stretch at slow. The latch shifters are therefore kept for the static controls only. up and dn were then driven through current-mode stages (note on the steering drive), and are now driven by the CMOS switch drive, whose pull-downs are lv NMOS under hv cascodes (note on the switch drive).
