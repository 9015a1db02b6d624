# Device generators drawing at the wrong scale

## Symptom
The first `bsw` cell drawn by `layout/int1.tcl` had 399 Magic DRC errors inside the devices
(mcon and tap contacts under 0.17 um, diffusion under 0.15 um, butting taps against gates), and
every device was placed on top of its neighbour. Each generated cell checked alone was clean.

## Cause
The script set Magic's units to microns for its own boxes before it called
`magic::gencell_makecell`. The kit's generators then drew with the wrong grid, and
`cellname list property CELL FIXED_BBOX` returned the bounding box in microns, which the
placement read as internal units.

## Fix
`device_cell` sets `units internal` before every generator call and `half_size` reads the
bounding box in internal units. The cells are clean and placed apart, and the remaining DRC
errors were the lower gate pads (metal1 area under 0.083 um2), which now get a 0.29 x 0.325 um
pad each.
