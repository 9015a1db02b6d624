# xrg cannot be drawn 0.5 um long

## Symptom
`sky130_fd_pr__res_high_po` at w = 2, l = 0.5 (xrg in `circuits/int1.spice`) from the kit's
generator (`sky130_fd_pr__res_high_po_0p35` with w = 2) fails Magic's P+ poly.1a rule: a 10 nm
sliver of xhrpoly under 0.35 um. At w = 1.41 and l = 0.5 it fails the same way.

## Cause
The generator draws the resistor body l - 0.16 long, 0.34 um at l = 0.5, and the rule asks for
0.35 um. The extraction adds the 0.16 um back, so the drawn device reads l = 0.5 and is illegal.

## Fix
xrg is drawn l = 0.51 (a 0.35 um body), which is clean and extracts as w = 2, l = 0.51, about
2% above 300 ohm. `circuits/int1.spice` reads l = 0.51 as well, so the schematic, the load-free
netlist for LVS and the layout agree. The gate resistor only sets a pole above 1 GHz with the
input gate, so no figure moves.
