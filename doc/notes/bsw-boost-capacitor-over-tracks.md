# Boost capacitor over the switch's tracks

## Symptom
The first redraw of the switch cell with its boost capacitor over the tracks failed LVS. int1
held 17 MIM devices against 11 in the schematic, the bottom plates of the switches on V1, VCM and
V2 were joined to those nets, and six top plates stood alone.

## Cause
- The capacitor's two units side by side had their top plates joined only by the strap between
  rows, which a single row does not have.
- The bottom-plate pin landed on the same x as the A riser of the switch device xmsw, so the two
  met2 risers merged and the bottom plate went to the switch's input.

## Fix
- A single row of units joins its top plates on a met4 line above them (`cap_block` in
  `layout/int1.tcl`).
- The capacitor is moved right in 50 nm steps until neither of its pins lies within 0.7 um of a
  riser of the row. DRC, LVS and extraction then pass (`signoff run signoff/int1.toml`).
