# Operating point of the duty bench at the slow corner

## 1 Failure

The mismatch run of the duty bench at slow (10 samples, schematic, with hoarlo_bias) lost sample 1. Its operating point failed with "Transient op failed, timestep too small" at the second transient of the band search, after the first had run, and every node came out as NaN. With the bias replaced by rppd feeds, sample 2 failed the same way. Before gmin stepping began, the log showed "The temperature limiting function received NaN".

## 2 Cause

The plain Newton iterations that ngspice tries first drive the self-heating node of an npn13G2 model to NaN, and neither gmin nor source stepping recovers from it. With selft=0 set on every npn13G2 of the deck, the operating point of sample 1 converged, so the self-heating model is the trigger. No single block was found to be the source: selft=0 in hoarlo_bias, hoarlo_ring_stage or hoarlo_vcobuf alone did not cure it.

## 3 Fix

The bench sets `.option noopiter`, so each operating point goes straight to gmin stepping. The first operating point of sample 1 then converged with self-heating left on, but a later one in its band search still failed, and adding rshunt=1e9 did not change that. The remaining cure lay in the cells: selft=0 on their npn13G2 instances, as first done in hoarlo_cmldiv2, cured the one failing case that was tried. Every npn13G2 of every cell, hoarlo_cmldrv included, now carries selft=0, and slow sample 1 of the duty row runs (bench duty, slow, 10 samples, 2026-12-20, schematic).
