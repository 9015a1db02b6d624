# int1 switches placed over each other

## Symptom
The first complete int1 failed LVS with VDDA, VSS, VCM, P1, P2E and V1 shorted into the
substrate net, and KLayout and Magic reported met2 and met4 spacing errors around
x = 70 um, y = -18 um.

## Cause
The switch row was placed from a width estimate. With its boost capacitor stacked as two
units, `bsw` is 60.3 um wide, so `xsy` and `xsf1` overlapped by 8 um and their tracks and
risers touched.

## Fix
The switch positions are now computed from the width that `build_row` returns, from the right
(`xsf1` and `xsf2` beside the DL and F lines) to the left, and the script stops with an error
when a switch misses the line it must meet or overlaps its neighbour.
