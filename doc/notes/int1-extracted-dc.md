# DC level with the extracted int1

## Symptom
The dc bench (`benches/dc.sp`) feeds 1110 repeated and judges the sample that the 2 pF
converter holds after 600 clocks against 1.3125 V, where 1% is 4.125 mV. With the drawn int1
(capacitance-only extraction) in the chain, tt moves well away from the schematic while the
other corners hardly move (ss_cold 0.09%, ss_hot 0.27%, ff_hot 0.19%, extracted).

| int1 | tt, nominal | tt, mismatch sample 1 |
|---|---|---|
| schematic | 0.19% | 0.20% |
| first extraction | 0.82% | 2.73% |
| extraction with grounded shields in the port bus | 0.61% | 2.11% |

Over the eight fixed-seed samples at tt the extracted int1 read 0.02 to 2.73% (first layout)
against at most 0.72% for the schematic. The first extraction also read 1.03% at trtol 7
instead of 0.82% at trtol 15. Earlier edits of the first extraction gave 0.34% without its
clock-to-analog couplings, 1.55% without its clock-to-clock couplings, and no change without
its analog-to-analog couplings.

Every other figure in this note comes from copies of the dc deck run by hand in ngspice (tt,
600 clocks, trtol 15, KLU, one thread, seed 1). "Extracted" means the shielded extraction.
Sample 1 is the same deck with MC_MM_SWITCH=1. Errors are the held sample minus 1.3125 V.

## Where the sample is taken
In the last clocks of the schematic run the phases cross half supply at these times, counted
from the rising edge of CLK.

| phase | high from | to |
|---|---|---|
| P2 | 6.5 ns | 128.4 ns |
| P1 | 131.2 ns | 253.4 ns |

P1E falls 2.4 ns before P1 and P2E 2.5 ns before P2. The track ends 188.5 ns into the clock,
57 ns into P1.

| last bitstream period (mV above 1.3 V) | schematic | extracted | difference |
|---|---|---|---|
| held sample | 13.27 | 15.01 | 1.74 |
| OUT as the track ends | 12.66 | 14.38 | 1.73 |
| OUT one clock later at the same phase, converter off | 13.03 | 14.75 | 1.72 |
| V2 as the track ends | 12.12 | 13.49 | 1.37 |
| V2 3 ns before P1 ends | 12.19 | 13.90 | 1.71 |
| V2 averaged over the period | 12.50 | 14.18 | 1.68 |
| OUT averaged over the period | 7.04 | 8.69 | 1.66 |

V2 rings after each phase edge and stays within 0.5 mV of its end-of-P1 value from 50 ns
(schematic) and 60 ns (extracted) into P1. OUT filters the ringing. As the track ends, OUT is
0.37 mV below the level it reaches at the same phase with the converter off, and the held sample
reads 0.6 mV above OUT because of the track switch's charge. Both figures are the same in the
two netlists. Sampled every nanosecond from 20 ns into the clock to the end of P1, the extracted
OUT sits 1.4 to 1.7 mV above the schematic's. The extracted int1 therefore shifts the level of
the whole waveform, and OUT is not caught in a transient that the parasitics reshape.

## Moving the track
We moved the converter's track and reset windows together and compared the two netlists.

| track ends | schematic | extracted | extracted minus schematic |
|---|---|---|---|
| 188.5 ns, 57 ns into P1 (bench) | 0.187% | 0.608% | 1.74 mV |
| 240 ns, 109 ns into P1 | 0.062% | 0.534% | 1.95 mV |
| 115 ns, 13 ns before P2 ends | 0.183% | 0.586% | 1.66 mV |

The gap does not close. The sampling instant moves both netlists by up to 0.5 mV, and the
extracted int1 adds a static offset of 1.7 to 2 mV on top. Moving the track window is no fix.

## Cause
We removed groups of the Cw capacitors from the extracted int1 and ran tt with the bench's track
window. The schematic reads +0.77 mV (0.187%).

| extracted int1, Cw removed | error | err_pct |
|---|---|---|
| none | +2.51 mV | 0.608% |
| all of them | +0.83 mV | 0.202% |
| on any internal node of xscds or xsy | +0.64 mV | 0.155% |
| on any internal node of xsf1, xsf2, xsd1 or xsd2 | +3.19 mV | 0.773% |
| on xscds's internal nodes | -4.95 mV | 1.201% |
| on xsy's internal nodes | +8.75 mV | 2.120% |
| xscds's gate to V1 (3.9 fF) | +2.74 mV | 0.665% |
| xsy's gate to V1 (3.9 fF) | +2.53 mV | 0.615% |
| xsy's, and every Cw on xscds's gate | +10.43 mV | 2.529% |
| xsy's, and every Cw on xscds's bottom plate | +10.48 mV | 2.541% |
| xsy's, and xscds's Cw to other nets (its Cw to VSS and VDDA kept) | +0.36 mV | 0.088% |
| xsy's, and xscds's Cw to VSS and VDDA (its Cw to other nets kept) | +0.99 mV | 0.241% |

The offset comes from the internal nodes of the two bootstrapped switches that close int1's
charge-holding nodes, xscds (S to V1 in P1E) and xsy (Y to V1 in P2E). On its own, xscds's set
moves the level by about +8 mV and xsy's by about -5.7 mV, and the +1.7 mV that the bench sees
is their difference. The wiring of the other four switches and of the clock and analog nets
plays no part at tt.

The effect is not additive. xscds's share needs both its capacitors to the rails and its
couplings to other nets, and removing only its gate or only its bottom-plate capacitors makes
the share larger. A schematic bsw with the drawn cell's loads to VSS (27.5 fF on the gate,
29.3 fF on the boost node and 38.5 fF on the bottom plate, against 3 fF and 2 fF in
`circuits/bsw.spice`) reads 0.197% on all six switches and 0.047% on xscds alone. In a 3 us run
with a 0.05 ns step the extracted xscds's gate is boosted to 2.37 V instead of 2.56 V (A at
0.90 V) and starts to fall about 0.5 ns later after P1E, but the lower gate level alone does not
move the dc figure. We read this as a race between the internal edges of the switch at
turn-off (gate discharge, bottom-plate reset and the inverted clock), which decides how much
charge stays on S or Y. The turn-off lasts under 1 ns and gets about ten time points in 4 ns at
trtol 15, which fits the change with trtol seen on the first extraction. We have not isolated
the path inside the cell.

## Mismatch samples
| sample 1, int1 | error | err_pct |
|---|---|---|
| schematic | +0.82 mV | 0.199% |
| extracted | +8.69 mV | 2.107% |
| extracted, no Cw on xscds or xsy nodes | +3.80 mV | 0.921% |
| extracted, no Cw on any switch's internal nodes | +4.02 mV | 0.975% |
| same, and no Cw on the clock nets | +3.73 mV | 0.905% |
| extracted, no Cw at all | +3.43 mV | 0.831% |

Note that sample 1 is not the same draw in the two netlists. The kit draws one agauss value per
device instance in netlist order, and the extracted int1 has 770 devices against 517 in the
schematic, in another order, so every later device of the chain gets another draw too. With no
parasitics at all the extracted netlist reads 0.83% on sample 1, so about 2.6 mV of the 7.9 mV
gap is the draw and not the layout. The rest (about 4.9 mV) goes away with the Cw on xscds and
xsy, the same capacitors as at tt. Extracted and schematic samples must be compared as two
distributions and not pair by pair, and eight samples say little about either.

## Fix
Three changes, each tried in copies of the dc deck (tt, trtol 15, extracted int1) before it went
into the design.

### 1. The switch cell redrawn
Scaling the Cw on the internal nodes of xscds and xsy by 0.3 in the first extraction gave 0.144 %
at tt and 0.912 % on sample 1 (2.732 % unscaled), so the cell was redrawn for low internal
capacitance (`layout/int1.tcl`, BOOTSTRAPPED SWITCH):
- The tracks start 1.5 um above the transistors instead of above the boost capacitor, which now
  stands over the tracks as two units side by side. The risers shrink from about 21 um to 2 to
  13 um.
- The switch's own nodes take the lowest tracks (gate, boost, bottom plate, ctrl, mid), and a
  VSS track lies between B and the capacitor.

| node of xscds, extracted | first layout | redrawn |
|---|---|---|
| gate, total | 27.5 fF | 12.1 fF |
| boost, total (12.4 fF of it the capacitor's fringe to its bottom plate) | 29.3 fF | 24.5 fF |
| bottom plate, total | 38.5 fF | 28.9 fF |
| gate to V1 | 3.9 fF | 0.37 fF |
| bottom plate to V1 | 2.9 fF | 1.2 fF |
| bottom plate to S | 0.09 fF | 0.11 fF |

The dc level at tt came to +1.13 mV (0.27 %), but the mismatch samples still spread from +0.2 to
+5.0 mV, and sample 5 read 1.20 %.

### 2. int2's amplifier sized for offset
Most of that spread was int2's offset, which reaches V2 through C_d. int2 now has its own
amplifier with a larger mirror (`int2-offset-dc-level.md`). The hand runs below used a version
that also had a larger input pair (ota2 80/3 pair, 64/2 mirror).

### 3. The boost lifted from VCM
With ota2 in int2, sample 2 still stood 3.6 mV below the nominal. xscds and xsy lifted their
boost capacitor from V1, the node that each switch connects, so at turn-off the capacitor's
charge moved through V1 while the switch still conducted, and how much of it reached S or Y
depended on the race of the cell's internal edges and on the mismatch of its small devices. In
int1 the six switches are now `bswr` (`circuits/bswr.spice`), the bsw cell with a separate
reference pin R for the boost: xscds and xsy take VCM, the four others their own input as
before. int2's summing-node switches already boost from VCM for the same reason.

| extracted int1, dc deck at tt, mV | nominal | samples 1 to 8 | largest |
|---|---|---|---|
| redrawn cell, ota2, boost from V1 | +1.79 | +2.56 -1.79 +1.51 +0.99 +2.64 +2.10 +1.49 +2.19 | 0.64 % |
| redrawn cell, ota2, boost of xscds and xsy from VCM | +1.78 | +2.18 +0.92 +1.44 +0.73 +0.70 +1.74 +1.44 +0.69 | 0.53 % |

These were hand edits of the extracted netlist. With the cell as drawn and ota2 as built, the CI
run of 1df82ce reads 0.351 % at tt and at most 0.705 % over the eight samples, and dc_level
0.546 % at ff_hot.

### Step size
Adding four saved vectors and measurements to the deck moved sample 5 (boost from V1) from
+3.35 to +4.48 mV, so at trtol 15 a turn-off race of this kind is resolved to about 1 mV.
