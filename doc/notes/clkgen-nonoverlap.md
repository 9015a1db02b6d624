# clkgen non-overlap short at tt

## Symptom
The first clock generator gave 1.92 ns of non-overlap at tt in `benches/clkgen.sp`
(schematic), below the 2 ns minimum.

## Cause
The feedback from each loaded phase output to the other phase's NOR was two inverters of
1 um length, too short once the drivers' edges were counted.

## Fix
The feedback inverters are 1.7 um long. Non-overlap is now 2.28 ns at ff, 1.98 V and -40 C
(the fastest crossing), 2.75 ns at ff_hot, 3.44 ns at tt, 5.04 ns at ss_cold and 5.39 ns at
ss_hot, all from the schematic. The delay of these inverters grows faster than their length:
2 um gave 6.95 ns at ss_hot, above the 6 ns maximum, and 1.6 um gave only 2.10 ns at the fast
crossing.
