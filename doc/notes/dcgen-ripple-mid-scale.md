# DC level ripple next to mid scale

## Symptom
The ripple budget of the DC level generator is 0.4 mV peak to peak at VDC for every level from
k = 256 to 768. With evenly spread patterns the ladder (two stages of about 2 Mohm and 10 pF)
met it easily at k = 256, 512 and 768, but the levels next to mid scale left about three times
as much: k = 511 read 0.94 to 1.58 mV over the corners on the schematic.

A second effect showed in the same runs. The level error followed the number of edges of the
pattern (-0.072, -0.135 and -0.073 mV at k = 256, 512 and 768 at tt, +0.163, +0.281 and
+0.143 mV at ss_hot). An evenly spread pattern has 2 min(k, 1024 - k) edges, a tent in k, and a
level error shaped like a tent bends the digitiser's thresholds into even-order distortion.

## Cause
The plan sized the ladder for the pattern's fundamental at k fclk/1024, which is 1 MHz or more
for k from 256 to 768. An evenly spread pattern also carries the slow part of its running error.
At k = 511 the pattern is 01 repeated with two gaps a period of three zeros instead of two. Each
long gap is a missing half bit, 0.1 V us at the ladder's input, and they recur every 512 bits, so
the error sits at 7.8 kHz and its harmonics, where the ladder's slow mode (about 3 kHz) barely
filters. The same holds in weaker form next to every simple fraction (341 and 683 are next to
1/3 and 2/3).

Computed with the ideal ladder (the Fourier series of each 1024-bit pattern through the two
stages, `ladder.ripple`):

| RC of a stage | corner | worst ripple | at k | levels over 0.4 mV |
|---|---|---|---|---|
| 20.6 us | tt | 1.29 mV | 511, 513 | 48 of 513 |
| 17.3 us | ff_hot | 1.57 mV | 511, 513 | 88 of 513 |
| 27.6 us | ss_hot | 0.92 mV | 511, 513 | 18 of 513 |

## Fix
Both effects are cured in the pattern generator, and the ladder stays as it is. Every level from
256 to 768 now has exactly 256 runs of ones, so the edge error is one offset for all levels, and
the runs are placed by a search that keeps the slow part of the running error out of VDC. The
rule and its figures are in the dcgen cell note. Three to four times the RC would also have
cured the ripple, but at the cost of area and a wait of about 2 ms after a step at ss_hot.

We first tried the simplest pattern with a fixed edge count, one run in every 4-bit block with
the run lengths (1 to 3) spread evenly over the 256 blocks. It is worse: the error of the lengths
then slips once every many blocks instead of once every many bits, and the ideal ladder gives
2.72 mV at tt and 3.26 mV at ff_hot (k = 513), with 496 of the 513 levels over 0.4 mV. Shaping
the run lengths to second order does not rescue fixed blocks near the ends of the range. At
k = 257 one run must hold two ones and all others one, and moving a 1-bit run within its block
(at most 1.5 bits either way) shifts the running error by at most 0.375 of a bit, less than the
one bit that the longer run adds. The runs must be allowed to drift away from the 4-bit grid,
which the search does (up to 3 to 7 bits, depending on the setting).

The search is written for the fastest ladder (ff_hot, 17.3 us), where the ripple of the
irregular patterns is largest, since above the slow mode it falls as 1/RC^2.

## Result
Ideal ladder, all levels from 256 to 768 (`ladder.ripple` on `patterns.pattern`, table written by
`scripts/dcgen_patterns.py -j 2` at commit 4bd7ef9):

| corner | worst ripple | at k | levels over 0.4 mV |
|---|---|---|---|
| tt | 0.286 mV | 325, 699 | 0 |
| ss_cold | 0.210 mV | 345, 679 | 0 |
| ss_hot | 0.185 mV | 345, 679 | 0 |
| ff_hot | 0.385 mV | 342, 682 | 0 |

On the schematic (dcgen bench, commit 4bd7ef9, commands in the cell note) the worst measured
level, k = 682, reads 0.284, 0.211, 0.181 and 0.393 mV at tt, ss_cold, ss_hot and ff_hot, and
k = 511 reads 0.145 to 0.351 mV. The level spread over k = 256, 511, 512, 682 and 768 is 0.001
to 0.016 mV, against 0.063 to 0.138 mV between k = 256, 512 and 768 before.

dcgen_ripple is met at every corner, with 0.007 mV to spare at ff_hot. The search's first twelve
settings left 0.402 mV at k = 297 (0.410 mV simulated at k = 727, commit 1f6f467), and five more, picked from a
random set of 80 tried on the 21 worst levels, brought the worst to 0.385 mV. If more margin is
needed, about 5 % more RC in the ladder (2.1 Mohm resistors) would take some 10 % off the ripple
of these patterns and lengthen the wait after a step by 5 %. We have not simulated that change.
