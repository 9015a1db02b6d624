# dac VREFN switch too slow at ss_hot

## Symptom
The VCM-to-VREFN step of `benches/dac.sp` settled to 0.01% in 41.4 ns at ss_hot (schematic),
against 40 ns. Every other step settled within 31 ns.

## Cause
The plain NMOS switch at VREFN (4 um) has only VDDA - 0.5 V of gate drive, which at 1.62 V and
125 C gives about twice the on-resistance of the bootstrapped switches.

## Fix
The NMOS is 8 um wide and its NOR driver was widened to match. The step now settles in 25.8 ns
at ss_hot, and the worst step of the bench is VREFP at 30.6 ns.
