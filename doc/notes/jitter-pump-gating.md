# Pump noise weighting in the jitter estimate

## 1 Failure

The first version of the jitter estimate scaled the pump's output noise with both switches on by the duty of the reset pulse (d = 0.049 at typical, 485 ps every 10 ns) at every offset. It gave 0.58 ps for the pump at typical, most of it from flicker noise below 200 kHz.

## 2 Cause

Gating a noise current by a pulse train passes d²·S(f) at baseband and folds S(k·fref) down with weight 2·d²·sinc²(k·d) from every harmonic k, and these weights sum to d - d². Scaling by d is right only for a density that is flat out to several times 1/(reset width). The pump's density falls from 70 pA/rtHz at 1 kHz to 7 pA/rtHz at 1 MHz, so its flicker part was overstated by 1/d, about 20 times in power.

## 3 Fix

The pump's .noise sweep runs to 10 GHz, and the estimate takes d²·S(f) plus the folded sum over 200 harmonics, with the density above the sweep held at its last value. A flat density still gives d·S, which the tests check. The pump figure at typical fell from 0.58 ps to 0.39 ps (`python3 -m hoarlo.bench.jitter` at typical on 2026-12-21, schematic, estimate).
