# Logic

The logic is a digital resonator with a second-order one-bit modulator in its loop. Every rising
edge of CKL advances the loop by one step and puts out one bit of the stream that drives the
switched-capacitor filter. The tone is set by four register words (a1, a2, x1(0) and x2(0)),
which reset presets to the product tone and which a serial frame can replace. Two sticky flags
report a loop that has left its range.

Beside the loop sit the digitiser's registers. Memory B holds the 1024-bit pattern that the DC
level generator averages into its level, and STROBE and the capture registers take one decision
of the comparator every four clocks, with a marker on the first sample of each record. The top
module is `duntone_logic` (`rtl/duntone_logic.sv`), and the resonator is its instance `core`.

All states are 36-bit two's complement words with 32 fractional bits, so they span -8 to 8. The
quantiser levels are +2 and -2, so full scale is 2, and a tone of amplitude A of full scale has
x1 swinging to 2A.

## Ports

| name | direction | width | clock domain | function | reset value |
|---|---|---|---|---|---|
| clk | input | 1 | CKL | loop clock (CKL), 4 MHz for the product tone | |
| rst | input | 1 | asynchronous | reset (RST), active high | |
| cfg_data | input | 1 | CKL | frame data, shifted in on each rising edge while cfg_enable is low | |
| cfg_enable | input | 1 | CKL | low to shift a frame, rise to load it | |
| cfg_target | input | 1 | CKL | low for the resonator's frame, high for memory B | |
| cmp | input | 1 | CKL, after STROBE | the comparator's decision (CMP), taken on the edge on which STROBE falls | |
| bit_out | output | 1 | CKL | loop output (BIT), high for the +2 level | 0 |
| dc_bit | output | 1 | CKL | memory B's output (DCBIT) to the DC level generator | 0 |
| strobe | output | 1 | CKL | the comparator's strobe (STROBE), high for one clock in four | 0 |
| cmp_out | output | 1 | CKL | the last decision taken from CMP | 0 |
| cmp_first | output | 1 | CKL | high while cmp_out holds the first sample of a record | 0 |
| overload | output | 1 | CKL | the loop has overloaded since the last load or reset | 0 |
| out_of_range | output | 1 | CKL | x1 has left its range since the last load or reset | 0 |

Every input other than rst is sampled on the rising edge of CKL, and every output is a register.
In ngspice the logic runs through d_cosim. The chain benches use `rtl/resonator_logic.spice`
(VDDD VSS CKL RST BIT), whose wrapper ties cfg_data, cfg_enable, cfg_target and CMP low.
`rtl/duntone_logic.spice` brings out every port (VDDD VSS CKL RST cfg_data cfg_enable cfg_target
CMP BIT DCBIT STROBE cmp_out cmp_first overload out_of_range).

## Reset

rst is asserted asynchronously and released through two flip-flops clocked by CKL. Both stages
are set as soon as rst rises, so every register takes its reset value before the next edge. After
rst falls, the loop stays in reset for two rising edges and takes its first step on the third.
Every register leaves reset on the same edge, so a release close to an edge can only move the
whole tone by one clock. It can never leave x2 a step behind x1, which would make the tone 3.13 %
too large with both flags low.

While the loop is held, cfg_data is not shifted and the stored level of cfg_enable stays low. In
the chain benches the bitstream therefore carries two zeros after the release before the integer
model's first bit. Memory B, the STROBE divider, the record counter and the capture registers
take the same synchronised reset as the loop, so they leave reset on the loop's first step.

The flow times the release from the second stage to the loop's registers as recovery and
removal checks, and rst itself is a false path. With memory B the synchronised reset reaches
1345 flip-flops. Its removal check sets the worst hold slack at the slow corner, 0.371 ns, and
leaves 0.151 ns at the fast one, where a memory B shift path sets the worst, 0.120 ns (flow
bench of d1db3a6, routed, 5 % derate). Recovery leaves 243.2 ns at the slow corner. Before
memory B the removal check set 0.334 and 0.126 ns (flow bench at 698db5b).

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
2. From that edge on, with cfg_target low, hold cfg_enable low and present the 108 frame bits
   on cfg_data, one per rising edge. The loop keeps running on its old words while the frame is shifted. Extra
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

## Configuration targets

cfg_target chooses the register that a frame goes to: the resonator's shift register when low,
memory B when high. The target that is not chosen sees cfg_enable as high, so it neither shifts
nor loads. A memory B write therefore leaves the resonator's frame, its words and the bitstream
alone, and a resonator frame leaves memory B rotating with its pattern.

cfg_target must only change while cfg_enable is high. A change while cfg_enable is low is a rise
of the other target's enable and loads whatever that target's register holds.

## Memory B

Memory B is a ring of 1024 flip-flops. The ring moves on by one place on every rising edge of
CKL, and the bit that leaves it is fed back into its start and retimed into dc_bit. A pattern
therefore repeats on DCBIT every 1024 clocks, whatever the loop does. A memory B write replaces
the bit fed back by cfg_data, and the bits that leave the ring meanwhile pass into a two-bit
shift register for the STROBE phase.

A memory B frame is 1026 bits long and is shifted in this order:

| field | width | order | units |
|---|---|---|---|
| STROBE phase | 2 | first, most significant bit first | clocks, 0 to 3 |
| pattern | 1024 | bit 0 first, bit 1023 last | one bit of DCBIT a clock |

Level k (0 to 1024) is a pattern with k ones. From k = 256 to 768 it holds exactly 256 runs of
ones, placed by a search for the least ripple at VDC, so that the DC generator's switches make
the same number of edges at every level (the dcgen cell note gives the rule). Outside that range
bit n is one when floor((n+1)k/1024) is greater than floor(nk/1024). `pattern()` and `frame()` in
`python/duntone/patterns.py` write the pattern and the frame.

Reset presets the ring to 512 ones, bit 0 low and then alternating, which puts the generator at
mid-scale, and the STROBE phase to 0. This preset has 512 runs, not the 256 of `pattern(512)`,
so its level carries the edge error of 512 runs. DCBIT reads bit 0 of the preset pattern on the loop's
first step.

Writing memory B:
1. With cfg_enable high, raise cfg_target. The tone runs on through the write only when
   cfg_enable has been high since reset or since the last resonator load.
2. Hold cfg_enable low and present the 1026 frame bits on cfg_data, one per rising edge. Extra
   leading bits fall out of the frame, so only the last 1026 count. DCBIT carries the bits that
   leave the ring while it is written.
3. Raise cfg_enable. The first rising edge with cfg_enable high loads the STROBE phase, and
   DCBIT shows pattern bit 0 after that edge and bit n after n more edges.
4. Lower cfg_target while cfg_enable is high.

The shift and the load take 1027 clocks. Under step 1's condition the tone runs on through them
and the record counter below is not touched. After a reset with cfg_enable low, the resonator's
shift register has shifted cfg_data on every edge, so the first rise of cfg_enable or of
cfg_target replaces the tone with whatever that register holds. Load the product frame first
(Programming sequence), or hold cfg_enable high through reset.

## STROBE and the comparator's samples

STROBE is high for one clock in four. A two-bit divider counts the rising edges of CKL from the
loop's first step after reset, which is edge 1. STROBE rises on each edge whose number modulo 4
equals the STROBE phase and falls on the next edge. The divider is cleared only by reset, so
neither a memory B write nor a resonator load moves STROBE against the converter's sampling
clock. The phase must be chosen so that STROBE rises on the edge of CKL on which the converter
takes its sample. STROBE then follows the sample by the logic's clock-to-output delay,
and the comparator's kick lands after the converter's switch has opened, provided that the
converter opens it faster than the logic raises STROBE. STROBE leaves the logic 2.44 to 2.75 ns
after CKL at the slow corner and 0.91 to 1.00 ns after it at the fast one (flow bench of
d1db3a6, routed, 5 % derate, 10 fF on the port).

The comparator decides within 100 ns of STROBE's rise. On the next rising edge, on which STROBE
falls, cmp_out takes CMP and then holds it for four clocks, until the next sample. The flow
allows CMP to arrive up to 125 ns after the edge that raises STROBE, and this input delay now
sets the worst setup slack, 124.8 ns at the slow corner.

The record is the resonator's period of 65536 clocks. A 16-bit record counter is cleared with
the loop by reset and by each resonator load, and counts every later edge, so it reads n while
the loop holds x1(n), modulo 65536. A record holds 16384 samples.

cmp_first is raised together with cmp_out for the sample whose STROBE rose on the edge that set
the record counter to 0, 1, 2 or 3. That is exactly one sample a record, taken on record clock
p, where p is the STROBE phase less the divider's count at the last load, modulo 4. cmp_first
is then held with that sample until the next. After reset with cfg_enable low the divider and
the record counter start together, so p is the STROBE phase itself. With phase 0 the first
sample would fall in reset, and the first record after reset carries no marker. With cfg_enable
high through reset the loop reloads on its first step, which restarts the record one edge later.

## Configuration limits

`configure()` in `python/duntone/resonator.py` writes the words for a tone and refuses any tone
that would take the filter or the loop past a bound. It runs the setting through the integer
model for 16384 clocks (or 2.5 tone periods, if longer) from its load, with the biquad's
difference equations driven by the bitstream from rest, as after reset. Every peak must stay
inside its bound by the margin below, which covers the modulator's noise peaks that a longer run
finds.

| quantity | bound | margin | origin |
|---|---|---|---|
| V1 | 0.66 to 1.209 V | 5 mV | int1's gate oxide in the running tone, and int1's ota (70 dB at ss_hot) |
| V2 | 0.270 to 1.351 V | 5 mV | int2's ota2 (70 dB at ss_hot) |
| x1 | 0.56 of full scale | 0.005 of full scale | the range flag |
| x2 | 7 | none | an eighth under saturation |
| overload flag | low | none | |

The amplifier ranges come from the ota_gain bench on the schematic at ss_hot, the worst of the
four locked corners for both amplifiers. The lower bound of V1 is set by int1's switches xsy and
xscds, whose gate is lifted about 1.74 V above VCM at 1.98 V and -40 C with high MIM capacitance
(2.64 V at ff, bswr_gate recorded bench on the schematic, with the channel held at fixed levels),
while their channel sits at V1. With that gate, V1 must stay above 0.66 V to keep 1.98 V or less
across the oxide. Both bounds are applied to either side of VCM, so the tighter side counts. Tones
with frequencies below fclk/65536 are refused, because the check would not cover a whole period.

The oxide bound of 0.66 V covers the running tone only, and leaves out the turn-on overshoot of
the boosted gates. Each start from reset, and each restart of the clock on powered integrators,
takes V1 below it and puts more than 1.98 V across the oxide of xsy and xscds at every corner,
whatever the tone, and the preset tone's own turn-on overshoot of the boosted gates also passes
1.98 V at tt and ff_hot. No testbench records these gates in the chain.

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

Note that the reset preset itself, at half of full scale and 9.95 kHz, takes V1 to 0.625 V in
the running tone (integer model and the design equations, 131072 clocks), which puts 2.01 V
across the oxide of xsy at that corner. `configure()` refuses that tone, and the preset stands
open (int1_switch_oxide in `signoff/pending`), as the note on V1's swing against the gate oxide
of int1's switches describes.

## Verification

The rtl bench runs the logic in Icarus against the Python integer model and compares bit_out,
both flags, the working registers and the shift register every cycle. It compares dc_bit, strobe,
cmp_out and cmp_first every cycle against the register-transfer model of memory B
(`Memory` in `python/duntone/patterns.py`), and checks each of them directly as well. CMP is
random on every cycle. The reset test counts unknown values on every output, of the resonator,
of the top and of both d_cosim wrappers, and releases rst at 15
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
| cfg_target | five memory B writes while the product tone runs, each selected and released with cfg_enable high, which must leave bit_out, the loop's registers and its frame as they would be without the write; a resonator frame shifted and loaded while memory B is read, which must leave the pattern on DCBIT | one memory B write |
| cmp | random on every cycle, and cmp_out must take it on the edge after each rise of STROBE and hold it otherwise | random on every cycle |
| bit_out | bit for bit against the model | known at every edge, and against the model after each release |
| dc_bit | level 512 from reset, then levels 0, 1024, 512 and 333 and a random pattern (seed 4096), each read back over two turns of the ring from bit 0 on the loading edge | known at every edge |
| strobe | one clock in four, on phase 0 from reset and on phases 1, 2, 3, 0 and 2 from the edge after each memory B load, against the edges counted from the release | known at every edge |
| cmp_out | as for cmp | known at every edge |
| cmp_first | raised for exactly the samples whose STROBE rose on record clocks 0 to 3 after a resonator load, twice in 65736 clocks and 65536 clocks apart, over 16384 samples a record | known at every edge |
| overload | raised and held at 0.95 of full scale, cleared by a load and by reset, low for the example, the product tone, 0.58 of full scale and the largest accepted amplitude at 80 kHz | known at every edge |
| out_of_range | low with x1 loaded at ±4810363371 and raised one step beyond, raised and held at 0.58 and 0.95 of full scale, cleared by a load and by reset, low for the largest accepted amplitude at 80 kHz | known at every edge |
