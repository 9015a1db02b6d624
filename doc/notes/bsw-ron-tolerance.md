# bsw on-resistance read with too little current

## Symptom
The first on-resistance bench passed 2 uA through the switch and read results that moved by
about 10% between runs of equivalent circuits (224 ohm and 250 ohm at tt for the same gate
drive).

## Cause
The drop was about 0.5 mV on a node near 1 V, which is within the default relative tolerance of
ngspice (1e-3), and the values were taken at a single time point.

## Fix
The bench now passes 15 to 25 uA (2 kohm returned 50 mV below the input), sets
`reltol=1e-5`, and averages the terminal voltages over the last 40 ns of a high phase. With an
ideal 250 ohm resistor in place of the switch the bench reads 250.0 ohm at every level.
