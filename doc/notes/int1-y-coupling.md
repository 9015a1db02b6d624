# Y coupled to DL across the array gaps

## Symptom
The first clean int1 (units at 10.78 x 9.32 um, gaps of 2 um) extracted 5.42 fF from Y to DL
and 1.57 fF from Y to F (`scripts/coupling.py` on `signoff extract` output), against the 1 fF
that the plan allows. The DL and F lines themselves run under grounded dummies.

## Cause
The C_dac and C_fb block has C_A units on all four sides. Its edge plates face Y plates 2 um
away on met3, and a 2 um gap is too narrow for a grounded met3 line, which must stay 1.34 um
clear of both neighbours' capm (capm.11).

## Fix
The pitch is now 11.78 x 10.32 um (3 um gaps), and a 0.6 um grounded met3 ring runs in the gaps
around the block, tied to the dummy columns above and below it. The same extraction gives
0.30 fF from Y to DL and 0.022 fF from Y to F. The array grew from 267 x 231 um to 292 x 255 um.

Magic also extracts about 5.7 fF a unit between each MIM unit's own plates (187 fF from S to
DL over 33 units, 90.6 fF from S to F over 16, 6 fF a unit in the Miller array too). It is the
same for every unit, so it moves C_dac/C_fb by 0.009%, and `scripts/coupling.py` prints it
apart from the wiring figures.
