# Chain runs were too slow for CI

## Symptom
On a slower machine of our kind, `make tone` stopped at its 40-minute limit and the whole CI took
557 core-minutes, with the four tone and the four ripple runs stopped at their limits. The tone
run printed "XSPICE time is behind vtime" 182 times. On this machine a 100-clock tone run at tt
took 189 s of one core against 75 s for the same deck with a bench-fed bitstream.

## Cause
Any XSPICE instance in a circuit makes ngspice lower trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices"), and an explicit `.options trtol` does not undo
it. The logic's three instances (two bridges and d_cosim) therefore tripled the time points of
every bench that carries them (59,375 against 18,257 accepted points and 17,330 against 4,278
rejected ones over 100 clocks). A lone adc_bridge watching a constant node did the same, so the
bridges, their delays and d_cosim's lockstep played no part. The warnings came from the same
small steps, rejected after d_cosim had already advanced.

We measured the other levers on the dc deck at tt (schematic, one thread). The first two lines
ran alone, the rest beside seven to eleven other runs, so their seconds read high.

| change | accepted points, 100 clocks | time, 100 clocks | held level after 600 clocks |
|---|---|---|---|
| none (trtol 7) | 18,420 | 66.6 s | 1.313294 V |
| Gear integration | 36,744 | 146 s | |
| trtol 3 | | | 1.313630 V |
| trtol 15 | 10,320 | 53 s | 1.313269 V |
| reltol 2e-3 | 10,514 | 45 s | 1.313256 V |
| trtol 15 and reltol 2e-3 | | | 1.313997 V |
| trtol 15 and device bypass | 10,341 | 26 s | 1.313935 V |
| trtol 15, converter switches idle | 9,376 | 52 s | |

The kit's combined MIM model is one capacitor per instance with no series resistance or inner
node, so the 781 units cost little. The converter's edges add about 9% of the points and almost
no time. The dc figure itself carries some 0.1 point of numerical spread: over 600 clocks the
held level read 1.313630 V at trtol 3, 1.313294 V at 7 and 1.313269 V at 15.

## Fix
- `set xtrtol=15` restores the analog trtol in every deck with the logic, and `trtol=15` is set
  for every chain bench in `[spice]`. Over 800 clocks at tt the tone read 0.802916 Vpp before
  (trtol 1) and 0.802969 Vpp after, with 0 bit errors and no "behind vtime" warning. Over 600
  clocks the dc bench read 0.1925 % before and 0.1865 % after.
- The ripple bench runs bench-fed (1110 repeated, as the dc bench) for 80 us and fits the last
  three ripple periods, on means over whole bitstream periods.
- The loop bench's maximum step went from 0.1 ns to 0.2 ns (ota1's margin moved from 73.01 to
  72.97 degrees at tt), and the settle bench's from 0.2 ns to 0.5 ns (62.51 to 62.09 ns at tt).
- Device bypass and a looser reltol were rejected, because they moved the dc level by more
  than 0.05 % of its span.

# Runs at a time

## Symptom
The clean-clone CI run of a127f4f, with signoff's default of one run a core on eight cores, cost
239 core-minutes in 49 minutes. A 5 us slice of the ripple deck at tt took 26 s of analysis
beside a sign-off run and 9.0 to 10.3 s on an idle machine. A first reading credited the
difference to rcout's 500 capacitor instances, but plates of the same area ran no faster once
the machine was idle.

## Attempt
The same slice, started n times at once beside one tone run, looked as if the machine gave the
throughput of about four cores:

| runs at once | analysis time of each | wall time |
|---|---|---|
| 1 | 10.3 s | 13.5 s |
| 2 | 9.9 to 10.3 s | 13.4 s |
| 4 | 12.8 to 15.5 s | 18.5 s |
| 6 | 28.2 to 35.0 s | 38.3 s |

The CI run of bd05442 therefore ran the sign-off four runs at a time. Whole runs did not speed
up: the four tone runs took 1132 to 1254 s against 1032 to 1223 s at eight, and the dc runs up to
455 s against 394 s. That run cost 281.6 core-minutes in 78.5 minutes with dcgen, cmp and
memory B added. The short slice had mostly measured its neighbours, and `make signoff` went back
to signoff's default, which finishes sooner for the same core time.
