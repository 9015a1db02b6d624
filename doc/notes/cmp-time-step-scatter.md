# Comparator islands scattered with the time steps

## Symptom
In the cmp bench at tt with reltol 1e-4, the difference of the two sides as the latch fired moved
by 1 to 2 mV from one decision to the next at the same AIN, against the 0.15 mV that a 0.3 mV
test overdrive gives them. The trip search wandered, and three of the nine test decisions at the
0.5 V level were wrong.

## Cause
Each island floats for most of a cycle, and its voltage is its charge over some 110 fF. Newton's
current tolerance is reltol times the largest current, and the switches and the latch carry
milliamperes for a few ns at every edge, so the charge that the solver leaves on a floating island
is about 0.1 fC in each cycle, which is 1 mV.

## Fix
The bench runs at reltol 1e-5. The same difference then repeats within 0.01 mV at the same AIN
and previous decision, and a level takes about 55 s at tt against 30 s.
