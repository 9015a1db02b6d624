# DC level ripple next to mid scale

## Symptom
The ripple budget of the DC level generator is 0.4 mV peak to peak at VDC for every level from
k = 256 to 768. The ladder as planned (two stages of about 2 Mohm and 10 pF) meets it easily at
k = 256, 512 and 768, but the levels next to mid scale leave about three times as much. The
dcgen bench measures k = 511 for them (figures in the dcgen cell note).

## Cause
The plan sized the ladder for the pattern's fundamental at k fclk/1024, which is 1 MHz or more
for k from 256 to 768. An evenly spread pattern also carries the slow part of its running error.
At k = 511 the pattern is 01 repeated, with two places a period where a zero is doubled. Each
doubled zero is a missing half bit, 0.1 V us at the ladder's input, and it recurs every 512 bits,
so it sits at 7.8 kHz and its harmonics, where the ladder's slow mode (about 3 kHz) barely filters.
The same holds in weaker form next to every simple fraction (341 and 683 are next to 1/3 and 2/3).

We computed the ripple of every level from 256 to 768 with the ideal ladder (the Fourier series
of each 1024-bit pattern through the two stages, capacitors as drawn with the resistor's own
capacitance and the comparator load):

| RC of a stage | corner | worst ripple | at k | levels over 0.4 mV |
|---|---|---|---|---|
| 20.6 us | tt | 1.30 mV | 511, 513 | 48 of 513 |
| 17.3 us | ff_hot | 1.58 mV | 511, 513 | |
| 27.6 us | ss_hot | 0.92 mV | 511, 513 | |

## Ways out
- A slower ladder. Three times the RC brings k = 511 to 0.40 mV at ff_hot and four times to
  0.26 mV, but the wait after a step of 0.4 V grows in proportion, from 0.51 to about 2.0 ms at
  ss_hot, and so does the bench.
- Patterns whose running error is itself shaped (second order), so that the missing bit is spread
  over the period instead of gathered in two places. This leaves the ladder and the wait as they
  are, and it belongs to the pattern generator. We have not evaluated it.

Until one of these is taken, dcgen_ripple stays open.
