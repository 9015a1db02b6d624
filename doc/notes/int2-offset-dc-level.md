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
int2 gets its own amplifier, `circuits/ota2.spice`: the OTA of int1 with its mirror at sixteen
times the area and the same W/L (64/2 against 16/0.5). int1's drawn OTA keeps its sizes. The
longer mirror also raises the first stage's output resistance, and the 70 dB range reaches
1.352 V at ss_hot and 1.350 V at ss_hot_rclow, above V2's 1.33 V peak (ota_gain bench), so the
int2_output_range row is met as well.

We first also took the input pair to four times the area (80/3). Its larger gate then made the
loop bench read a loop gain that fell to 0.05 at 90 MHz and rose again to 1.13 at the 250 MHz
tone at ss_hot, so the bench could not judge the margin. A voltage injection is only valid where
the impedance into the gate is well above that of the summing node, and the larger gate lowers
it. The pair stays as in ota.

Samples of the dc deck at tt with the extracted int1 (redrawn switch, its boost still lifted from
the switched node), error of the held sample in mV:

| int2's amplifier | nominal | samples 1 to 8 |
|---|---|---|
| ota (pair 40/1.5, mirror 16/0.5) | +1.13 | +3.47 +0.63 +0.22 +0.52 +4.96 (6 to 8 not run) |
| mirror 32/1 | +1.10 | +3.34 -2.47 +0.96 +0.97 +3.35 +1.92 +1.23 +1.09 |
| ota2 (pair 80/3, mirror 64/2) | +1.79 | +2.56 -1.79 +1.51 +0.99 +2.64 +2.10 +1.49 +2.19 |

Sample 2 stays 3.6 mV from the nominal with ota2: that share comes from int1's switches, and
`int1-extracted-dc.md` follows it.

With the design as built (mirror 64/2, pair 40/1.5, and int1's switches boosted from VCM), the
CI run of 1df82ce reads 0.351 % at tt and 0.030 to 0.705 % over the eight samples (extracted
int1). The larger pair would have narrowed the spread further (0.53 % at most in the hand runs).
