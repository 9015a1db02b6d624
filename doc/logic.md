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

Every input is sampled on the rising edge of CKL, and every output is a register. rst is asserted
asynchronously and must be released clear of a rising edge, because the logic has no reset
synchroniser of its own.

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

1. Assert rst. The product tone starts on the first rising edge after it is released.
2. Hold cfg_enable low and present the 108 frame bits on cfg_data, one per rising edge. The loop
   keeps running on its old words while the frame is shifted. Extra leading bits fall out of the
   register, so only the last 108 count.
3. Raise cfg_enable and hold it high. The first rising edge with cfg_enable high copies the
   frame into shift, a2, x1 and x2, clears the modulator's errors e1 and e2, bit_out and both
   flags, and takes the place of one loop step.

Note that every rising edge with cfg_enable low shifts one bit. A short drop of cfg_enable
therefore loads the previous frame moved on by one bit per low clock, so cfg_enable must only be
dropped to send a whole frame. cfg_data is ignored while cfg_enable is high.

Reset clears the stored level of cfg_enable. If cfg_enable is held high through reset, the first
edge after reset counts as a rise and loads the preset frame again, so the tone starts one clock
later than with cfg_enable low.

## Flags

Both flags are raised on a rising edge and then held until the next load or reset.

| flag | raised when | cleared by |
|---|---|---|
| overload | the quantiser input u passes ±10 (5 of full scale), or e, x1 or x2 saturates at ±8 | load, reset |
| out_of_range | x1 passes ±4810363371 (0.56 of full scale), compared before the step | load, reset |

The configuration accepts amplitudes up to 0.54 of full scale. That is the largest for which V2
stays within int2's amplifier range, and the amplifier keeps its 70 dB of gain up to 0.567 of
full scale at its worst corner. We place the range flag between the two, at 0.56, because x1
carries the modulator's noise on top of the tone. At the product frequency a tone of 0.54 takes
x1 to 0.541 of full scale (131072 clocks, 32 starting phases), so the flag stays low for every
accepted amplitude, and it rises for any tone of 0.567 or more.

The noise on x1 grows with f0/fclk. A tone of 0.54 reaches 0.553 of full scale at fclk/100, but
from about fclk/80 up it can pass 0.56, and the flag is then raised for an accepted amplitude.
Such tones lie far down the biquad's skirt (a quarter of the product tone's level at fclk/100),
so V2 itself is not at risk there.

At the product frequency, tones up to 0.58 of full scale keep |u| below 9 and raise the range
flag alone. The overload flag is first raised a little above 0.6 of full scale.

## Verification

The rtl bench runs the logic in Icarus against the Python integer model and compares bit_out,
both flags, the working registers and the shift register every cycle. The reset test counts
unknown values on every output, of the logic and of its d_cosim wrapper.

| port | rtl bench | reset test |
|---|---|---|
| clk | every cycle | every rising edge |
| rst | at the start with random cfg_data, and in a run with cfg_enable high and both flags raised, each time presetting the shift register | outputs known 1 ns after rst rises, before any clock edge |
| cfg_data | frames for the published example, the product tone, a moved tone, the range threshold, 0.54, 0.58 and 0.95 of full scale, and random bits while cfg_enable is high, which must not reach the shift register | a frame shifted and loaded |
| cfg_enable | each load, the first rise after reset, high through reset, and one low clock, which must load the frame moved on by one bit | one rise |
| bit_out | bit for bit against the model | known at every edge |
| overload | raised and held at 0.95 of full scale, cleared by a load and by reset, low for the example, the product tone and 0.54 and 0.58 of full scale | known at every edge |
| out_of_range | low with x1 loaded at ±4810363371 and raised one step beyond, raised and held at 0.58 and 0.95 of full scale, cleared by a load and by reset, low at 0.54 | known at every edge |
