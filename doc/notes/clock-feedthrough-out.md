# Clock feedthrough at OUT

## Symptom
While the converter holds its sample, OUT carried a 4 MHz ripple of 4.2 to 6.5 mV peak to peak
(median over the holds) and 9.5 to 12.7 mV (worst) over the last 400 clocks of the tone run at the
four corners (int1 extracted, sign-off run of c633f14, figures tone.clock_feedthrough_median_mv and
tone.clock_feedthrough_mv). A converter sampling on the fclk/4 grid sees the same part of the
ripple each time, which acts as an offset. A converter with its own clock folds it into its band,
36 to 40 dB under the tone.

## Cause
Two things ride on V2, and the single pole (6.6 kohm, 10 pF, about 66 ns) passed both.

- At the start of each P2, int1's V2 feedback units, returned to VCM in P1, are connected between
  V2 and the summing node. V2 jumps by up to 280 mV with OUT near its lowest level and recovers
  within 40 to 70 ns, and it wanders by about 1 mV for the rest of P2.
- V2 is a staircase. At the tone's steepest it steps by 2 pi f0 A / fclk = 6.25 mV a clock, and
  these steps are the tone's own images at 4 MHz plus and minus f0.

`scripts/rcout_replay.py` replays the recorded V2 of a tone run through a linear RC network
into the converter (its 2 pF reset to VCM, a 300 ohm track switch) and measures the holds as the
tone bench does. Replaying the old pole reproduces the transistor figure within 7% (12.5, 13.7,
9.4 and 10.0 mV against 11.7, 12.7, 9.5 and 9.9 mV at tt, ff_hot, ss_hot and ss_cold). With V2
replaced by its own steps, the old pole still leaves 3.2 mV at tt. So the spike alone is not the
problem, and a pole that connects to V2 only while V2 is settled can not reach 2 mV by itself.

## Attempts
Worst hold at tt and ff_hot, where the passives are low and the filtering least. Replays use the
c633f14 tone runs. Transistor runs are `signoff sim ... tone` on scratch copies of rcout, with
capacitors drawn as 1 pF squares. Their resistances are given by length, to which the
kit's contacts add some 0.2 to 0.3 kohm (3.2 and 1.8 kohm read at tt for the chosen ladder).

| attempt | how measured | tt | ff_hot | converter error |
|---|---|---|---|---|
| old pole, 6.6 kohm and 10 pF | sign-off run | 11.7 mV | 12.7 mV | tone 0.89 % at ss_hot |
| RC fed from V2 in P1 only, 3 kohm and 20 pF | replay | 5.2 mV | 5.8 mV | |
| the same, fed from 40 ns into P1 | replay | 5.2 mV | 5.2 mV | |
| one pole, 2.4 kohm and 50 pF | replay | 7.0 mV | 7.7 mV | |
| 5.0 kohm and 10 pF (track budget) | replay | 16.4 mV | 18.1 mV | |
| two stages, 2.5 kohm / 30 pF, 1 kohm / 20 pF | replay | 3.1 mV | 4.0 mV | |
| the same | transistors | 1.98 mV | 2.48 mV | tone 0.68 % at tt |
| two stages, 2.5 kohm / 40 pF, 1 kohm / 20 pF | transistors | | 2.01 mV | tone 1.32 % at ss_hot |
| two stages, 3 kohm / 30 pF, 1.5 kohm / 20 pF (chosen) | transistors | 1.48 mV | 1.89 mV | tone 1.49 % at ss_hot |
| two stages, 3 kohm / 35 pF, 1.5 kohm / 25 pF | transistors | | 1.51 mV | tone 1.62 % at ss_hot |

Feeding the pole in P1 only leaves OUT flat through each P2, which adds a sawtooth of about half
a step. The replay overstates the ladders' ripple, because it keeps V2 as it was recorded with
the old pole, while the ladder loads V2 differently.

## Fix
rcout is now a two-stage ladder: 3.2 kohm into 300 units (30 pF) at MID, then 1.8 kohm into 200
units (20 pF) at OUT. The first pole (near 1.7 MHz) filters both the steps and the spike. OUT's
20 pF and the short second resistor supply the converter's kick, and MID refills OUT.

The price is the converter's held error. The ladder's slow mode, R1 (C1 + C2 + 2 pF), is about
170 ns at tt, so some of the kick is still missing at the end of the track. The held samples read
lower by about 0.3 % of the swing at tt and 0.6 % at ss_hot. The tone amplitude, which already read
low, moves towards its 2 % limit, and the DC level, which read high, moves towards zero. In the
clean-clone CI run of 3b8b101 (int1 extracted) the worst hold window reads 1.43, 1.09, 1.27 and
1.87 mV at tt, ss_cold, ss_hot and ff_hot, the tone amplitude error 0.54 to 1.51 % (ss_hot), and
the DC level error 0.02 to 0.34 % (0.05 to 0.39 % over the eight mismatch samples). rcout's track budget of six time constants is now further off and
stands open in `signoff/pending`, because any RC network that filters 4 MHz this well is slower
than six time constants in a 500 ns track.

## Measurement
Each hold window of the converter in the last 400 clocks, less 20 ns at each end, is resampled at
1 ns. A least-squares straight line, which carries the tone, is taken out of the window, and the
peak-to-peak of the rest is the window's figure. The windows' median and worst are printed, and
the worst is held to 2 mV at every corner by the clock_feedthrough row.
