# OTA output range short of V2's peak at 1.62 V

## Symptom
At 0.54 of full scale V2 swings from 0.47 to 1.33 V (the 0.26 to 1.54 V of 0.8 of full scale,
scaled). `benches/ota_gain.sp` (schematic, `benches/crossings.toml`) sweeps the OTA's output with
both inputs near VCM and takes the incremental gain. At every 1.62 V corner the gain falls below
the OTA's 70 dB before V2's peak.

| corner | gain at 0.9 V (dB) | lowest over 0.47 to 1.33 V (dB) | top of the 70 dB range (V) |
|---|---|---|---|
| tt | 76.0 | 74.2 | 1.54 |
| ff_hot (1.98 V) | 75.0 | 73.8 | 1.66 |
| ss_cold | 73.4 | 69.4 | 1.31 |
| ss_hot | 73.2 | 67.6 | 1.26 |
| ss_hot_rclow (1.62 V, 125 C) | 73.0 | 67.5 | 1.25 |
| ff_hot_low (1.62 V, 125 C) | 72.5 | 67.4 | 1.23 |

The bottom of the range (0.21 to 0.35 V) is well clear of 0.47 V, and the gain at VCM meets
70 dB at every corner.

## Cause
The second-stage PMOS (xm6, 112/0.5 at 140 uA) keeps only VDDA - 1.33 V = 0.29 V across it at
V2's peak. At 125 C its saturation voltage and short-channel output conductance leave too little
gain there. Widening xm6 alone moves the top of the range, which confirms it (below).

The loss is a few 1e-4 of int2's step, so it shows as distortion of the tone rather than as a
level error. The filter model's gain against swing will carry it into the THD row at the locked
corners, where ss_hot is within 30 mV of the worst crossing.

## Proposed fix
- Widen xm6 to 336/0.5 and the mirror load xm3, xm4 to 48/0.5, so that the load and xm6 keep
  equal current density. The bench's offset at VCM drops from 0.09 to 0.20 mV to 0.04 to
  0.12 mV. With that copy of ota the bench
  gives a 70 dB range up to 1.36 V at ff_hot_low and 1.38 V at ss_hot, at least 70.8 dB over
  V2's span at every corner run, and 74.1 to 78.4 dB at VCM.
- Doubling the widths instead (224/0.5 and 32/0.5) reaches only 1.33 V at ff_hot_low.
- The wider devices load the Miller node. With that copy ota1's margin in P1 falls by 2.8 to
  3.4 degrees (59.6 at ss_hot_rclow, 60.1 at ff_hot_low, 61.6 at ff_hot), ota2 keeps at least
  95.7 degrees, and int1 settles sooner (79.6 against 85.5 ns at ss_hot, 79.7 against 82.5 ns at
  ss_hot_rclow). The margin left over 55 degrees is small enough that the loop bench should be
  run at ss_hot_rclow again once int1 is extracted.
- ota_gain costs about 1 s a corner, so out_high_70db_v (at least 1.33 V) can become a row of a
  project configuration at the four locked corners.

## Fix as built
int2 now has its own amplifier, `circuits/ota2.spice`. Its mirror is 64/2, sixteen times the area
of ota's 16/0.5 at the same W/L, to cut int2's offset (`int2-offset-dc-level.md`). The input pair
stays at 40/1.5 as in ota, because a pair of 80/3 upset the loop bench's injection. The longer
mirror raises the first stage's output resistance, and with the second stage unchanged the top
of the 70 dB range moves as below (ota_gain bench on the schematic, `signoff sim` at each corner
at a32b1dc).

| corner | ota2, top of the 70 dB range (V) | ota, 70 dB range (V) |
|---|---|---|
| tt | 1.587 | 0.249 to 1.538 |
| ss_cold | 1.373 | 0.266 to 1.307 |
| ss_hot | 1.351 | 0.344 to 1.256 |
| ff_hot | 1.744 | 0.308 to 1.657 |

With int1's bias at 12.5 uA (Distortion of the held tone) int1's ota reads 0.379 to 1.209 V at
ss_hot, 0.307 to 1.232 V at ss_cold, 0.269 to 1.515 V at tt and 0.331 to 1.632 V at ff_hot, and
ota2 is unchanged (ota_gain bench on the schematic, `signoff sim` at each corner).

ss_hot_rclow gave 1.350 V for ota2 (`int2-offset-dc-level.md`). The crossings of
`benches/crossings.toml` were not rerun with the 40/1.5 pair. The bench sweeps ota on IB1 for V1's
range and ota2 on IB2 for V2's, and now also prints ota's crossings (ota_out_low_70db_v,
ota_out_high_70db_v). int1's drawn OTA is unchanged, so ota1's margin is not touched.
