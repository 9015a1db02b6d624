# Resonator logic

The logic is a digital resonator with a second-order one-bit modulator in its loop. Every rising
edge of CKL advances the loop by one step and puts out one bit of the stream that drives the
switched-capacitor filter. The tone is set by four register words (a1, a2, x1(0) and x2(0)),
which reset presets to the product tone and which a serial frame can replace. Two sticky flags
report a loop that has left its range.

All states are 36-bit two's complement words with 32 fractional bits, so they span -8 to 8. The
quantiser levels are +2 and -2, so full scale is 2, and a tone of amplitude A of full scale has
x1 swinging to 2A.

## Ports

| name | direction | width | clock domain | function | reset value |
|---|---|---|---|---|---|
| clk | input | 1 | CKL | loop clock (CKL), 4 MHz for the product tone | |
| rst | input | 1 | asynchronous | reset, active high | |
| cfg_data | input | 1 | CKL | frame data, shifted in on each rising edge while cfg_enable is low | |
| cfg_enable | input | 1 | CKL | low to shift a frame, rise to load it | |
| bit_out | output | 1 | CKL | loop output, high for the +2 level | 0 |
| overload | output | 1 | CKL | the loop has overloaded since the last load or reset | 0 |
| out_of_range | output | 1 | CKL | x1 has left its range since the last load or reset | 0 |

Every input other than rst is sampled on the rising edge of CKL, and every output is a register.

## Reset

rst is asserted asynchronously and released through two flip-flops clocked by CKL. Both stages
are set as soon as rst rises, so every register takes its reset value before the next edge. After
rst falls, the loop stays in reset for two rising edges and takes its first step on the third.
Every register leaves reset on the same edge, so a release close to an edge can only move the
whole tone by one clock. It can never leave x2 a step behind x1, which would make the tone 3.13 %
too large with both flags low.

While the loop is held, cfg_data is not shifted and the stored level of cfg_enable stays low. In
the chain benches the bitstream therefore carries two zeros after the release before the integer
model's first bit.

The flow times the release from the second stage to the loop's registers as recovery and
removal checks, and rst itself is a false path. The removal check now sets the flow's worst hold
slack, 0.334 ns at the slow corner and 0.126 ns at the fast one (flow bench at 698db5b, routed,
5 % derate), against 0.810 and 0.218 ns without the synchroniser (CI run of 3b8b101). Recovery
leaves 246 ns at the slow corner.

## Configuration frame

A frame is 108 bits long and is shifted most significant bit first, in this order:

| field | width | bit order | units |
|---|---|---|---|
| shift | 4 | bits 107 to 104 | a1 = 2^-shift |
| a2 | 32 | bits 103 to 72 | unsigned, a2 = word x 2^-32 |
| x1(0) | 36 | bits 71 to 36 | two's complement, 2^-32 |
| x2(0) | 36 | bits 35 to 0 | two's complement, 2^-32 |

Reset presets both the working registers and the shift register to the product tone (shift 6,
a2 word 67128367, x1(0) = 0, x2(0) word 4295460216), which is 163/65536 of the clock (9.949 kHz
at 4 MHz) at half of full scale.

## Programming sequence

1. Assert rst. The product tone takes its first step on the third rising edge after rst falls.
2. From that edge on, hold cfg_enable low and present the 108 frame bits on cfg_data, one per
   rising edge. The loop keeps running on its old words while the frame is shifted. Extra
   leading bits fall out of the register, so only the last 108 count.
3. Raise cfg_enable and hold it high. The first rising edge with cfg_enable high copies the
   frame into shift, a2, x1 and x2, clears the modulator's errors e1 and e2, bit_out and both
   flags, and takes the place of one loop step.

Note that every rising edge with cfg_enable low shifts one bit. A short drop of cfg_enable
therefore loads the previous frame moved on by one bit per low clock, so cfg_enable must only be
dropped to send a whole frame. cfg_data is ignored while cfg_enable is high.

If cfg_enable is held high through reset, the third edge after the release counts as a rise and
loads the preset frame again, so the tone starts one clock later than with cfg_enable low.

## Flags

Both flags are raised on a rising edge and then held until the next load or reset.

| flag | raised when | cleared by |
|---|---|---|
| overload | the quantiser input u passes ±10 (5 of full scale), or e, x1 or x2 saturates at ±8 | load, reset |
| out_of_range | x1 passes ±4810363371 (0.56 of full scale), compared before the step | load, reset |

The range flag sits below 0.567 of full scale, where int2's amplifier falls under 70 dB of gain
at its worst corner. At the product frequency, tones up to 0.58 of full scale keep |u| below 9
and raise the range flag alone. The overload flag is first raised a little above 0.6 of full
scale.

## Configuration limits

`configure()` in `python/duntone/resonator.py` writes the words for a tone and refuses any tone
that would take the filter or the loop past a bound. It runs the setting through the integer
model for 16384 clocks (or 2.5 tone periods, if longer) from its load, with the biquad's
difference equations driven by the bitstream from rest, as after reset. Every peak must stay
inside its bound by the margin below, which covers the modulator's noise peaks that a longer run
finds.

| quantity | bound | margin | origin |
|---|---|---|---|
| V1 | 0.66 to 1.209 V | 5 mV | int1's gate oxide, and int1's ota (70 dB at ss_hot) |
| V2 | 0.270 to 1.351 V | 5 mV | int2's ota2 (70 dB at ss_hot) |
| x1 | 0.56 of full scale | 0.005 of full scale | the range flag |
| x2 | 7 | none | an eighth under saturation |
| overload flag | low | none | |

The amplifier ranges come from the ota_gain bench on the schematic at ss_hot, the worst of the
four locked corners for both amplifiers. The lower bound of V1 is set by int1's switches xsy and
xscds, whose gate is lifted about 1.74 V above VCM at 1.98 V and -40 C with high MIM capacitance
(2.64 V at ff, bswr_gate recorded bench on the schematic), while their channel sits at V1. V1 must stay above 0.66 V to keep 1.98 V or less across the
oxide. Both bounds are applied to either side of VCM, so the tighter side counts. Tones with
frequencies below fclk/65536 are refused, because the check would not cover a whole period.

The largest amplitude that `configure()` accepts at each of four starting phases (0, π/4, π/2
and 3π/4), in steps of 0.005 of full scale, at a 4 MHz clock (integer model and the design
equations):

<!-- amplitude limits: written by scripts/amplitude_limits.py -->
| f0 (kHz) | fclk/f0 | shift | largest amplitude (of full scale) | next step refused by |
|---|---|---|---|---|
| 1.00 | 4000 | 6 | 0.460 | V1 |
| 2.00 | 2000 | 6 | 0.465 | V1 |
| 5.00 | 800 | 6 | 0.480 | V1 |
| 9.95 | 402 | 6 | 0.415 | V1 |
| 9.95 | 402 | 7 | 0.415 | V1 |
| 12.50 | 320 | 6 | 0.350 | V1 |
| 15.00 | 267 | 6 | 0.310 | V1 |
| 20.00 | 200 | 6 | 0.285 | V1 |
| 20.00 | 200 | 7 | 0.285 | V1 |
| 20.00 | 200 | 8 | 0.285 | V1 |
| 25.00 | 160 | 6 | 0.295 | V1 |
| 30.00 | 133 | 6 | 0.310 | V1 |
| 40.00 | 100 | 6 | 0.370 | V1 |
| 40.00 | 100 | 7 | 0.335 | x2 (saturation) |
| 50.00 | 80 | 6 | 0.450 | V1 |
| 60.00 | 67 | 6 | 0.430 | x2 (saturation) |
| 70.00 | 57 | 6 | 0.330 | x2 (saturation) |
| 80.00 | 50 | 5 | 0.510 | x1 (range flag) |
| 100.00 | 40 | 5 | 0.460 | x2 (saturation) |
<!-- end of amplitude limits -->

This table is written by `python3 scripts/amplitude_limits.py --write`, and the tests check every
row against `configure()` and against a run of twice the length without margins.

Two effects shape the limit. At low frequencies a tone that starts away from zero is a step for
the filter, and V1 rings beyond its steady swing. Above about fclk/60 the modulator's noise on
x1 and the swing of x2 grow, and a smaller shift reaches higher tones.

Note that the reset preset itself, at half of full scale and 9.95 kHz, takes V1 to 0.625 V
(integer model and the design equations, 131072 clocks), which puts 2.01 V across the oxide of
xsy at that corner. `configure()` refuses that tone, and the preset stands open
(int1_switch_oxide in `signoff/pending`) until the boost of int1's switches is lowered, as the
note on V1's swing against the gate oxide of int1's switches describes.

## Verification

The rtl bench runs the logic in Icarus against the Python integer model and compares bit_out,
both flags, the working registers and the shift register every cycle. The reset test counts
unknown values on every output, of the logic and of its d_cosim wrapper, and releases rst at 15
offsets from a rising edge of CKL (from 60 ns before it to 60 ns after it, nine of them within
0.5 ns). After each release, bit_out and the wrapper's output must match the integer model
started on a whole edge. The loop must step first on the second edge after a release that
precedes the edge by more than 0.5 ns, and on the third after one that follows it by more than
0.5 ns. Within 0.5 ns either is accepted, because the first stage may take the release on either
side of the edge. The RTL simulation cannot show that stage going metastable, so the test shows
that the loop starts whole on one edge.

| port | rtl bench | reset test |
|---|---|---|
| clk | every cycle | every rising edge |
| rst | at the start with random cfg_data, in a run with cfg_enable high and both flags raised, and with cfg_enable low and random cfg_data, each time presetting the shift register and holding it for two edges | outputs known 1 ns after rst rises, before any clock edge, and 15 releases across an edge |
| cfg_data | frames for the published example, the product tone, a moved tone, the range threshold, the largest accepted amplitude at 80 kHz, 0.58 and 0.95 of full scale, and random bits while cfg_enable is high, which must not reach the shift register | a frame shifted and loaded |
| cfg_enable | each load, the first rise after reset, high through reset, and one low clock, which must load the frame moved on by one bit | one rise, and low through each release |
| bit_out | bit for bit against the model | known at every edge, and against the model after each release |
| overload | raised and held at 0.95 of full scale, cleared by a load and by reset, low for the example, the product tone, 0.58 of full scale and the largest accepted amplitude at 80 kHz | known at every edge |
| out_of_range | low with x1 loaded at ±4810363371 and raised one step beyond, raised and held at 0.58 and 0.95 of full scale, cleared by a load and by reset, low for the largest accepted amplitude at 80 kHz | known at every edge |
