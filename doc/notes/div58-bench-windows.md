# Segment windows of the div58 bench

## 1 Failure

The div58 bench was cut to one run at 0.8 GHz with shorter modulus segments. With segments of 18 periods it printed div_m8 = 1, div_m6 = 2 and div_m7 = 3 with the same numbers as duty cycles (typical, gear, schematic, 2026-12-20), while runt_ok and prescaler_ok were 1.

## 2 Cause

Each segment is measured from the first fb_clk rising edge after 8 periods of settling to the last one before the segment ends. An 18-period segment leaves 10 periods, which can hold a single rising edge at a modulus of 6 to 8, so the window was empty and nothing was written. The result vectors were made with vector(4), which holds 0, 1, 2 and 3 rather than zeros, so the empty windows printed their own index. The committed bench had the same initial values but never met an empty window.

## 3 Fix

The segments are 20 periods long, which gives two rising edges in every window at typical, slow and fast, and the result vectors start at zero, so an empty window prints 0. The run is 88 periods of div4_clk, and the runt check asks for at least 20 fb_clk edges after settling, two for every 8 periods. The ratios, duty cycles, runt and prescaler results are those of the committed bench at typical.
