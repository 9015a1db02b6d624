# Clock feedthrough at OUT

## Symptom
While the converter holds its sample, OUT carries a 4 MHz ripple of 4.85 mV peak to peak
(median) and 12.4 mV (worst) over the last 400 clocks of the tone run at tt (schematic,
`signoff sim signoff/duntone.toml tone --corner tt`, figures tone.clock_feedthrough_median_mv and
tone.clock_feedthrough_mv). A converter sampling on the fclk/4 grid sees the same part of the ripple
each time, which acts as an offset. A converter with its own clock folds the ripple into its band.

## Cause
At the start of each P2, int1's V2 feedback units, returned to VCM in P1, are connected between
V2 and the summing node. V2 jumps by 158 mV (median) to 299 mV (worst) in the same run and
recovers within the clock. rcout passes the jump to OUT with its 66 ns time constant. The ripple
depends on the tone's level. It is about 4 mV with OUT above VCM and 11 to 12 mV with OUT near
its lowest level of 0.5 V.

## Fix
Open. The ripple must come below 2 mV peak to peak. One way is to connect the RC pole to V2 only
once V2 has settled in P1, so that OUT holds through the spike.

## Measurement
Each hold window of the converter in the last 400 clocks, less 20 ns at each end, is resampled at
1 ns. A least-squares straight line, which carries the tone, is taken out of the window, and the
peak-to-peak of the rest is the window's figure. The windows' median and worst are printed.
