# Power bench operating point with the present level shifter

## 1 Failure

With the present hoarlo_cmldiv2 and hoarlo_lvlshift, the power bench at typical stopped before its transient: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small" at xpll.xbias.xq1, every node voltage NaN. power_3g2 then had no value (bench power, typical, 2026-12-21 and 2026-12-22, schematic). The earlier level shifter, with its cross-coupled pair at 0.6/1.2 µm, converged in the same deck.

## 2 Cause

The operating point of the whole top level with vctrl and c1top held by .ic is poorly conditioned, and whether the stepping methods reach it depends on small changes anywhere in the deck. The halved pair of the level shifter was one such change. The pair itself is not the cause.

Copies of the deck that solve only the transient operating point were run with the pair at several widths (typical, 2026-12-22, schematic, each NMOS width with a PMOS of twice that width). Every failure ran as in section 1. The differential conductance at za and zb was taken from a plain operating point of the same deck without .ic, with 1 nA drawn from za and fed into zb. The results are listed in the following table.

| pair NMOS width (µm) | differential conductance (µS) | deck as committed | bleed from za | 1 Tohm from every node |
|---|---|---|---|---|
| 0.20 | -69 | converges | not run | not run |
| 0.25 | -81 | converges | not run | not run |
| 0.30 | -97 | fails | converges | converges |
| 0.35 | -114 | fails | fails | converges |
| 0.40 | -133 | fails | converges | converges |
| 0.45 | -152 | fails | not run | not run |
| 0.50 | -172 | fails | fails | converges |
| 0.60 | -213 | converges | not run | converges |

The deck finds the same solution whenever it converges. The ring does not oscillate at DC, so the divider chain feeds equal inputs to the level shifter, and za and zb sit together at 0.70 V (0.67 V with the earlier pair), a balanced point of the pair that is far from a singular Jacobian at every width. The bleed, an lv NMOS of 0.15/4 µm from za to ground with its gate on ib_lvl (about 1 µA by its size against the 2/1 µm mirror diode, not measured), moved the pair to a resolved state (za 0.08 V, zb 1.16 V) and still failed at 0.35 and 0.5 µm. The same bleed on both za and zb, which keeps the balanced point, converged at 0.3 and 0.5 µm and failed at 0.4 µm. Start values of za 1.2 V and zb 0 V let the 0.3 µm deck converge, to the balanced point, and the bias block's start values of the vco bench did not. The plain operating point without .ic converges at 0.3 µm.

A resistor of 1 Tohm from every node to ground (`.option rshunt=1e12`) made every width tried converge. The same resistors on the nodes of hoarlo_bias alone converged at 0.3 µm but failed at 0.4 and 0.5 µm, and those on hoarlo_cp alone converged at 0.3 µm. On the logic cells alone or on the CML cells alone they did not help at 0.3 µm. A pump whose tap-select midpoints and preset tail are tied while the preset is off, which is not part of this version, converged at 0.4 and 0.5 µm without the shunt and failed at 0.3 µm. The poor conditioning is therefore spread over the top level, which has nodes held at DC only by the leakage of devices that are off, and is not confined to one block. The node named in the message is the first NaN node in ngspice's list (note *Solver setting of the transient benches*).

## 3 Fix

The power deck now runs `.option method=gear rshunt=1e12`, the shunt that the spur, model and loop decks already carry for an operating point with vctrl held. It draws at most 2.5 pA from a node. No circuit was changed for it. The div4 and div_noise benches hold no node by .ic and get no shunt.

With the fix the power bench gives 38.39 mW at typical (`signoff sim signoff/hoarlo.toml power --corner typical -j 1`, 2026-12-22, schematic, 7.9 CPU minutes), against 37.56 mW with the earlier divider and level shifter. The rise of 0.83 mW agrees with the 0.9 mW that the div4 bench's currents give for the level shifter's 150 µA followers and the 0.42 mA slaves.

The shunt alone is not enough for every bias core. With the bias core of eight unit HBTs a side (note *Operating points of the bias and oscillator trials*, not part of this version) in place of the present one, the power deck with the shunt failed as in section 1 at typical. With that core and the pump whose tap-select midpoints and preset tail are tied, it converged and gave 38.36 mW (bench power, typical, 2026-12-22, schematic, 7.2 CPU minutes). Both runs were made on scratch copies of this version.
