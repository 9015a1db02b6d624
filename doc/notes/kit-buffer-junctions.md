# Kit buffer fast without junction areas

## Symptom
`sky130_fd_sc_hd__buf_2`, taken as written from the kit's standard-cell SPICE, switched in
116 ps (rise) and 133 ps (fall) at tt, 1.8 V, 25 C with a 53 ps input slew and 12.6 fF of load.
The kit's Liberty (tt_025C_1v80) gives 129 ps and 144 ps for the same point.

## Cause
The sizes are right: `w=650000u` reads as 0.65, which is the micron unit of the kit's device
models. The netlist carries no drain and source areas, so the junction capacitance is missing.

## Fix
`scripts/kit_cells.py` writes the cell to `build/kit/` with `ad as pd ps` for a single-finger
device (0.29 um of diffusion each side). The buffer then gives 123 ps and 141 ps, within 5% of
the Liberty, and a rise transition of 79 ps against 71 ps.
