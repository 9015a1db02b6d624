# Comparator offset over the mismatch samples

## Symptom
With 110 fF islands and an input pair of 36 um2 a side, the cmp_offset bench (trip search at
0.9 V, eight fixed-seed mismatch samples at tt, schematic, commit eaefc13) read trip points from
-3.82 to +6.69 mV, referred to AIN, with a sigma of 2.95 mV. Sample 2 was over the 5 mV limit.
The nominal run at tt read +1.66 mV at the same level.

## Cause
The pair's gates load the islands when the pair conducts, about as much again as the islands
themselves, which doubles the offset referred to the islands, and the sampling gain of one half
doubles it again at AIN. A larger pair on the same islands loads them more and gains nothing.

## Fix
The islands are 200 fF (one MIM of 9.8 by 9.8 um each) and the pair 72 um2 a side, with the
step capacitor scaled to match. The same eight samples then read -3.05 to +3.37 mV, a sigma of
2.0 mV against the 1.8 mV expected (cmp_offset bench, commit da8d5d3). A takes twice the charge
from AIN in each cycle, 45 fC at 1.3 V, which still settles behind 1.8 kohm long before the
converter's next sample.
