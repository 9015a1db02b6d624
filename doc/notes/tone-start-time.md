# Start time of the tone

## Symptom
After the logic's reset is released, the held samples of the converter take 52.7 us to come
within 1% of the fitted tone's span (8.0 mV) and to stay there. This is tone.start_us in the tone
run at tt (schematic, `signoff sim signoff/duntone.toml tone --corner tt`). A test program that
starts sampling earlier reads a wrong amplitude.

## Cause
Both integrators start railed, as described in integrator-start, and the chain recovers only
through the whole biquad loop. In that run the first held sample lies 1.16 V above the fitted
tone, the error crosses zero near 22 us and undershoots to 80 mV below it near 31 us, and the
biquad's poles at 0.978 per clock (a time constant of 11.2 us) then take it into the 8 mV band.

## Fix
Open. A reset of V1 and V2 to VCM with the logic's reset would remove the rail start and leave
only the loop's own settling. Until then the datasheet gives tone.start_us at each corner where
the tone settles within the run, and names the corners where it does not.

## Measurement
The sine fitted to the held samples of the last 400 clocks is extended back to the reset. The start
time is the instant of the first held sample after which no sample leaves 1% of the fitted span.
If a sample inside the fit window leaves it, the tone has not settled within the run. The post
script then prints its other figures without start_us and logs the reason. The amplitude and bit
rows still judge the run. In the run above the held samples at ss_cold left the fit by up to
15.6 mV, so no start time was printed there. The cause was the bench's converter, whose kit
transmission gates barely conduct near VCM at 1.62 V and -40 C (Bench converter switches). The
converter is now bootstrapped, and the ss_cold start time has not been measured with it.
