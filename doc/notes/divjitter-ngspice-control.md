# ngspice control language in the noise bench

## 1 Failure

The first decks stopped with "&(2.5: no such variable", "indexing a scalar (steps)" and "&inoise_spectrum[0]: no such variable". After the kick transients were added, every kick file was refused with "Vectors vf and kick have different lengths", and the bench printed the kick reference crossing as a figure (crossing = 2.5685e-09). A list of nudges written as `compose nudges values 2e-6 -2e-6 ...` came out as three zeros.

## 2 Cause

The control language substitutes $& only for a plain vector name, not for an expression or an indexed element, and `let v = ( a, b )` does not build a vector. A `let kick` in the transient plot wrote to the one-element vector kick that the noise loop had made in the constants plot. A measure prints "name = value", which signoff reads as a figure. compose takes "2e-6 -2e-6" as one subtraction.

## 3 Fix

Each value is put into a vector with let before it is echoed or passed to alter, and lists are built with compose, with negative entries in parentheses. Vectors of another plot are reached as {$name}.vector, with the plot name saved from $curplot after each analysis. Names differ between the loops (nudge, kick_at), and the measure is redirected to div_kick_crossing.log.
