# int2's offset in the chain's dc level

## Symptom
With the redrawn switch cell in the extracted int1, the dc bench's eight fixed-seed mismatch
samples at tt spread from +0.2 to +5.0 mV about a nominal +1.1 mV (1 % is 4.125 mV), and sample
5 read 1.20 % against the dc_level_mismatch limit of 1 %. The schematic chain spreads as widely
(-2.8 to +2.9 mV). Capacitor ratios are not the cause: the kit gives a MIM unit of 6.92 um a
mismatch of 0.07 %, so C_dac/C_fb (33/16) moves by about 0.02 %.

## Cause
int1 samples its own offset (CDS), but int2 does not. int2 moves no charge at DC only when V1,
sampled at the end of P2, stands as far below VCM as int2's input offset stands above it. int1's
damping units C_d take V1 in P2 and VCM in P1, so that offset puts C_d x Vos2 on S each clock,
which V2 balances through C_fb: V2 moves by about (C_d/C_fb) Vos2 = 1.25 Vos2, and a little more
with int2's finite gain.

Measured in copies of the dc deck (extracted int1, tt, seed 1), 5 ns before the end of P1 and of
P2 in the last clock:

| run | int2's offset at S2 | V1 at the end of P2 | held sample |
|---|---|---|---|
| nominal | +0.58 mV | -22.17 mV from VCM | +1.37 mV |
| mismatch sample 1 | +1.68 mV | -23.59 mV from VCM | +3.28 mV |
| difference | +1.10 mV | -1.42 mV | +1.91 mV |

## Fix
int2 gets its own amplifier, `circuits/ota2.spice`: the OTA of int1 with the input pair and the
mirror at four times the area and the same W/L (pair 80/3, mirror 64/2), which halves their
offset. int1's drawn OTA keeps its sizes. The longer mirror also raises the OTA's output
resistance, and the 70 dB range now reaches 1.377 V at ss_hot_rclow and 1.378 V at ss_hot, above
V2's 1.33 V peak (ota_gain bench at every corner and crossing, schematic), so the
int2_output_range row is met as well.

Samples of the dc deck at tt with the extracted int1 (redrawn switch, its boost still lifted from
the switched node), error of the held sample in mV:

| int2's amplifier | nominal | samples 1 to 8 |
|---|---|---|
| ota (pair 40/1.5, mirror 16/0.5) | +1.13 | +3.47 +0.63 +0.22 +0.52 +4.96 (6 to 8 not run) |
| mirror 32/1 | +1.10 | +3.34 -2.47 +0.96 +0.97 +3.35 +1.92 +1.23 +1.09 |
| ota2 (pair 80/3, mirror 64/2) | +1.79 | +2.56 -1.79 +1.51 +0.99 +2.64 +2.10 +1.49 +2.19 |

Sample 2 stays 3.6 mV from the nominal with ota2: that share comes from int1's switches, and
`int1-extracted-dc.md` follows it.
