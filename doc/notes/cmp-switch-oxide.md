# Comparator switches past the gate oxide's 1.98 V

## Symptom
The cmp bench, given a measure of the six switch devices' largest gate to source or gate to
drain voltage, read 2.448 V at ff_hot on the circuit of 2b83e77 (schematic,
`signoff sim signoff/duntone.toml cmp --corner ff_hot`), outside the two 0.4 V overdrives as well
as in them, against 1.98 V.

## Cause
All six switches were `bswr` cells, whose gate stands about 0.88 VDDA above VCM, some 2.64 V at
1.98 V. A's input switch and the join switches see AIN, which reaches 0.5 V in use, and so more
than 2.1 V across the oxide. A lower boost from VCM does not help, because A's switch must also
conduct at AIN = 1.3 V at ss_cold, where 0.74 VDDA above VCM leaves about 0.8 V of gate drive,
near its threshold with the body effect.

## Fix
The comparator's switches are two new cells. `bswc` divides the boost with a 25 fF MIM from gate
to bottom plate, as the bench converter's switch does, to about 0.74 VDDA, and has a 0.42 um
switch. A's input switch lifts its boost from AIN, so its gate stays 0.74 VDDA above the channel
at any AIN, and the others from VCM, so that VDC still supplies no boost capacitor. `bswj` is the
same with bswr's 4 um switch, for the joins, lifted from VCM. The same bench then read 1.575 to
1.918 V over the corners, and 2.011 V at ff_hot only in the 0.4 V overdrives, where AIN steps to
1.5 V (commit 61059ee). The cell ports are those of `bswr`, and cmp's ports are unchanged.
