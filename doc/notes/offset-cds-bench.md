# int1 offset bench without offset sampling

## Symptom
In the first offset_cds bench at tt (schematic, 60 us), the two chains with int1's offset
sampling disabled sat 170 to 210 mV below VCM at the end of the run. Their figure (-33 mV at V2
for 5 mV at the OTA) could not be trusted, so the gain from correlated double sampling was not
known.

## Cause
There were two faults in the bench.

- Those chains held the offset switch's gate low and tied C_A's bottom plate Y to V1. The summing
  node S then had no DC path. C_A sat between S and V1 in both phases, and every other capacitor
  on S (C_dac, C_fb and C_d) had its far plate switched between the same two levels each clock,
  so the charge it moved in P1 came back in P2. int1 integrated nothing and became a charge
  amplifier with a gain of C_fb / (C_A + C_d) = 0.035 from V2 to V1. int2 alone then pulled V2,
  with a time constant of about 1000 clocks (260 us), toward a level set by the charge left on S
  at the start, which no switch ever reset. One such chain started with F at 0.9 V read 733 mV
  after 60 us, and started with F at 0.7 V read 677 mV. Both were still falling, by 53 and 65 mV
  over the last 20 us.
- All four chains hung on the bench's single 10 uA reference. The bias block takes IREF into a
  diode, so each chain got a quarter of it and every OTA ran starved. With three chains sharing
  it, the offset-free chain sat 9.9 mV below VCM. The same chain alone reads 0.26 mV below.

The single-chain figures above come from copies of the bench's deck run by hand in ngspice at tt
(schematic), with the bench's own reference and 20 ns step.

## Fix
All three chains of the bench keep their offset sampling, and each has its own 10 uA reference.

| chain | offset at int1's inverting input | figure |
|---|---|---|
| a | 5 mV at all times | cds_mv = V2(a) - V2(b) |
| b | none | v2_error_mv = V2(b) - 0.9 V |
| c | 5 mV while P2 is high | no_cds_mv = V2(c) - V2(b) |

The offset of chain c is zero whenever the switch samples, so it reaches V2 as in an integrator
without offset sampling whose summing node is reset to VCM in P1. The chains start at VCM, run
80 us with the 20 ns maximum step and KLU of the other chain benches, and V2 is averaged over the
last 4 us.

## Result
`signoff sim benches/recorded.toml offset_cds --corner tt` (schematic):

| figure | value |
|---|---|
| cds_mv | 0.0001 mV |
| no_cds_mv | -24.4 mV |
| no_cds_drift_mv, 66 to 70 us against 76 to 80 us | -0.015 mV |
| v2_error_mv | -0.11 mV |

Without offset sampling the offset reaches V2 multiplied by 4.88, which is
(C_dac + C_fb + C_d + C_S) / C_fb with about 0.9 pF on S besides the three capacitors (the OTA's
input pair, switch junctions and wire). With offset sampling the 5 mV leaves no shift that the run
can resolve. The earlier figures with offset sampling (0.10 mV in four chains, 0.37 mV in three)
came from the starved bias.
