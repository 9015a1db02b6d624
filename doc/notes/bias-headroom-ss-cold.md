# bias mirror ratio low at ss_cold

## Symptom
The first bias cell (NMOS 8/2, PMOS 16/2) gave IB1/IREF = 0.952 at ss_cold in
`benches/bias.sp` (schematic), at the edge of the specification's 5%.

## Cause
The PMOS diode needs 1.31 V at 10 uA at ss_cold, so the NMOS mirror device below it keeps only
0.31 V of drain voltage against 0.74 V on the reference diode. Its drain-voltage error adds to
the PMOS outputs' error at their 0.8 V loads.

## Fix
Both mirrors run near weak inversion and at longer length (NMOS 48/4, PMOS 96/4). The ratio is
now 0.974 at ss_cold and 1.026 at ff_hot. A cascode was not used because it has no headroom at
1.62 V.
