# V1's swing against the gate oxide of int1's switches

## Symptom
configure() accepted any amplitude up to 0.54 of full scale at any frequency. At 20 kHz such a
tone takes V1 from 0.50 to 1.30 V with both flags low (integer model through the biquad's
difference equations). int1's ota falls under 70 dB above 1.256 V at ss_hot, and xsy's boosted
gate then stands more than 1.98 V above V1.

## Cause
V1 is int1's output, and its swing is V2's step from clock to clock times C_INT2/C_IN2 (36), plus
the DAC's steps through int1. It grows with the tone's frequency and carries the modulator's
noise (about 40 mV at 20 kHz), so a bound on V2 alone does not hold it.

xsy and xscds are `bswr` cells whose boost capacitor is lifted from VCM, while their channel sits
at V1. The bswr_gate recorded bench (`make recorded BENCH=bswr_gate CORNER=...`, schematic with its
wire loads, run at a32b1dc) holds bswr's channel at 0.5, 0.66 and 0.9 V with its reference at VCM
and prints the peak of the gate and the peak across the oxide:

| corner | gate | oxide at V1 = 0.5 V | oxide at V1 = 0.66 V |
|---|---|---|---|
| ff_cold_oxide (1.98 V, -40 C, high MIM) | 2.639 V | 2.135 V | 1.977 V |
| tt_cold_oxide (1.98 V, -40 C, high MIM) | 2.632 V | 2.127 V | 1.969 V |
| ff_hot (1.98 V, 125 C, low MIM) | 2.541 V | 2.036 V | 1.878 V |
| tt | 2.447 V | 1.941 V | 1.784 V |

The boost is a capacitor ratio, so high MIM capacitance raises it. With these gates, held
against fixed channel levels, V1 must stay above 0.66 V for 1.98 V or less across the oxide.

## Fix
configure() now runs each setting through the integer model and the biquad's equations and
refuses it when V1 leaves 0.66 to 1.209 V (int1's ota at 12.5 uA, see below), V2 leaves int2's 70 dB range of 0.270 to 1.351 V
(ota_gain bench at ss_hot), x1 comes near the range flag or x2 near saturation. The largest
accepted amplitude against frequency is tabled in the logic's document.

## Still open
The reset preset, half of full scale at 9.95 kHz, takes V1 to 0.625 V in the same model (131072
clocks), which puts 2.01 V across xsy's oxide at ff_cold_oxide, and configure() refuses that tone.
The largest accepted amplitude at 9.95 kHz is 0.415 of full scale. With a quasi-static gate 50 mV
lower at that corner (2.59 V), the preset would be accepted and the largest amplitude at 9.95 kHz
would rise to 0.525. V1's own offset at the end of P2 (-22 mV at tt, `int2-offset-dc-level.md`) is
not in the check. The preset stands in `signoff/pending` as int1_switch_oxide.

The bound of 0.66 V covers the running tone only, and leaves out the turn-on overshoot of the
boosted gates. Each start from reset, and each restart of the clock on powered integrators, takes
V1 below it and puts more than 1.98 V across the oxide of xsy and xscds at every corner, whatever
the tone, and the preset tone's own turn-on overshoot of the boosted gates also passes 1.98 V at
tt and ff_hot. No testbench records these gates in the chain.

int1's bias was later raised from 10 to 12.5 uA (Distortion of the held tone), which moved the top
of its ota's 70 dB range at ss_hot from 1.256 to 1.209 V. The oxide bound at 0.66 V still sets
V1's swing, so the table did not change.
