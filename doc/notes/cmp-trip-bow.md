# Comparator trip point bowed over AIN

## Symptom
The cmp bench (schematic, `signoff sim signoff/duntone.toml cmp --corner C` on commit da8d5d3)
read the trip point, referred to AIN, 1.0 to 2.4 mV higher at AIN = 0.5 and 1.3 V than at
0.9 V at every corner. At tt the five levels read +3.49, +1.66, +1.22, +1.52 and +2.24 mV. A trip
error of c x^2 (x = AIN - VCM) gives the digitiser HD2 of c A^2/2 on a tone of amplitude A, so the
bow b (the middle's trip less the mean of the ends) gives HD2 of b/2 against A = 0.4 V, about
-54 dBc. The digitiser must read the stimulus's THD of about -84 dBc within 3 dB, which needs b
near 0.05 mV.

## Cause
Each side's charge is sampled on two islands and joined. The P side holds Q(AIN) + Q(VCM) and the
N side 2 Q(VDC), where Q(v) is the charge of one island at the instant it is sampled. After the
join and the step both sides are built alike, so they stand equal when these charges are equal,
whatever the joined nodes carry. With Q(v) = C0 v + C1 v^2/2 the trip moves by
(C1/C0) x^2/4 referred to AIN, so the measured bow means C1/C0 of about 0.04 per volt.

The input devices sat on the islands while they sampled, held off with x at VDDA, so their gate
capacitance was that of a depleted surface. An AC run of one 12/3 um device with its source and
drain at 1.8 V (tt, schematic) reads 68 fF at a gate of 0.3 V, 63 fF at 0.5 V, 56 fF at 0.9 V
and 51 fF at 1.3 V, about -15 fF/V against some 265 fF on an island, a C1/C0 of 0.057 per volt.
A test deck with five comparators at fixed inputs (VDC through 1 kohm, the islands' difference
read 0.1 ns before the latch fires, tt) confirmed it: with ideal switches in place of the six
`bswr` cells the bow read -2.4 mV, and the switches' own channel charge took about 0.8 mV of it
back in the real circuit.

## What was tried
- The pair's gates were taken off the islands, held at VCM while the islands track and joined to
  their side at the join, as proposed. With ideal switches that removes the bow completely. It
  cannot be kept, because the N side then joins a gate charged from VCM to islands charged from
  VDC, and VDC loses about 110 fF times (VDC - VCM) in every cycle. The test deck with VDC behind
  2 Mohm read VDC moving by 0.8 mV a cycle at the 0.5 V level, against the 0.1 mV of the VDC kick
  row, and the settled load is about 9 Mohm to VCM, an 18 % error in the level. The same holds
  for any gate reset voltage that is not VDC itself, and resetting the P side's gate from VDC
  loads VDC with the tone's mean instead.
- A follower of VDC (a low-threshold NMOS pair with a PMOS mirror, 2.5 uA) reset both gates, so
  that VDC trades only the follower's error with them. With minimum input switches and join
  switches lifted from the gates the test deck read bows of -0.05 to -0.06 mV at tt and ss_cold
  (islands' difference, AIN-referred through its measured gain of 0.77). The cmp bench then
  showed VDC falling by 0.6 mV a cycle at 0.9 V: a join switch lifted from a joined node takes
  its boost capacitor's bottom-plate charge from that node and drops it to VSS when it opens, so
  the N side returns short each cycle. Join switches lifted from the follower or from VCM stop
  conducting as the step lifts the joined node at 1.3 V, and at tt and ss_cold the P side's
  islands were still millivolts apart when the latch fired, which bowed the trip by 1 to 16 mV.

## Still open
The comparator keeps its gates on the islands. With the smaller input switches of `bswc`
(`doc/notes/cmp-switch-oxide.md`) the bow reads 1.99 to 2.41 mV over the corners (cmp bench,
schematic, commit 61059ee). A cure needs
the pair's gates to sample one voltage equal to VDC on both sides without VDC supplying their
charge (a follower with an input range down to 0.7 V at ss_cold and an error of a few mV), and
join switches that stay on through the step without taking charge from the joined nodes, for
example a boost reference that is itself lifted with the step. The `cmp_trip_bow` row stands
open.
