# Duty cycle of div4_clk

## 1 Failure

The first hoarlo_lvlshift used one mirror-loaded comparator and two inverters. div4_clk had a duty cycle of 55.4% at 3.2 GHz input and 60.5% at 6 GHz at typical. With the first inverter moved up to the middle of the comparator swing it read 48.1% and 46.3% at typical but 43.7% and 35.2% at slow (div4 bench set-up, schematic).

## 2 Cause

The comparator output rises through its mirror and falls directly, and it swings from about 0.35 V to 1.05 to 1.25 V depending on the corner. The inverter threshold and the edge skew of about 70 ps set the duty cycle, and neither tracks the corners.

## 3 Fix

A second comparator with swapped inputs gives the complement with the same skew. Each comparator drives an inverter, and a weak cross-coupled inverter pair between their outputs places every edge between one slow and one fast comparator edge. At 3.2 GHz input the duty cycle is now 51.8% (typical), 52.4% (slow) and 51.8% (fast), and at 6 GHz 53.2%, 55.9% and 53.5% (schematic, same set-up).
