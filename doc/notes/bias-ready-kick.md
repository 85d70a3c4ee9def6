# vbg kick at the ready trip

## 1 Failure

With vdda ramped slowly through the threshold of the vdda monitor, vbg jumped when ready switched. The bias bench on the earlier circuit gives a kick of 33.0 mV when ready falls and 8.4 mV when it rises (bias bench, typical, schematic, 2026-12-21, `signoff sim signoff/hoarlo.toml bias --corner typical`). The jump is upwards when ready falls, so it pushes the comparator further the way it has switched.

## 2 Cause

The current source of the ready filter (xmf_src) had its gate on the core gate line pc. When the comparator trips, xmf_clr pulls okd from vdda to ground, and xmf_src moves from the linear region into saturation. The change of its gate charge lands on pc, which has only the small gate capacitance of the core mirror, and moves the reference branch xmp4 and with it vbg.

## 3 Fix

xmf_src now has a gate line of its own (pf). An NMOS on nd (xmf_bn) pulls 5 µA through a PMOS diode (xmf_bp) that matches xmf_src, so the filter current still follows the core current as before. A gate kick on pf only disturbs the filter itself. The extra branch draws 5 µA from vdda while the block is enabled.

## 4 Verification

The bias bench measures the largest move of vbg from 50 ns before ready falls to 300 ns after, and from 0.5 µs before ready rises to 0.3 µs after. It is listed in the following table (schematic, 2026-12-21).

| run | kick, ready falling | kick, ready rising |
|---|---|---|
| earlier circuit, typical | 33.0 mV | 8.4 mV |
| present circuit, typical | 0.40 mV | 0.51 mV |
| present circuit, slow | 0.38 mV | 1.28 mV |
| present circuit, fast | 0.41 mV | 2.06 mV |
| present circuit, 10 mismatch samples a corner, largest | 1.13 mV (slow) | 2.02 mV (fast) |

The kicks of the present circuit lie near the simulator's own error bound on vbg (reltol of 1e-3, 1.2 mV). With a 5 ns time-step limit in place of 20 ns they read 2.4 and 2.0 mV at fast (a run before the final junction areas of xmf_bp), and the earlier circuit could not be run at fast with the 20 ns limit (note Bias bench stops in mismatch samples). The row bias_ready_kick allows 5 mV, a fifth of the monitor's hysteresis referred to vbg (45 mV of vdda over a divider ratio of 1.86 gives 24 mV).
