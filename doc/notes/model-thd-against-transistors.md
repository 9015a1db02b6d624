# Filter model against the transistors on THD

## Symptom
The agree bench runs the chain's tone and the filter model over the same 2000 clocks at tt and
fits harmonics 2 to 5 to the samples held in the last 1600 clocks. The model reads 8.8 dB less
THD than the transistors, against the 3 dB that agree_thd allows. Both sides take the same
bitstream, so the bitstream's own noise falls on the fit alike and the difference is distortion.

The bench also fits V2 at the clock rate over the same 1600 clocks, read 3 ns before each P1
ends on the chain as the tone bench does, and taken once a clock from the model's record.
Agree bench, `signoff sim signoff/duntone.toml agree --corner tt` of 9e01226 (int1 extracted,
rest schematic):

| figure | chain | model |
|---|---|---|
| held THD (dBc) | -66.47 | -75.28 |
| held HD2 (dBc) | -66.57 | -79.38 |
| held HD3 (dBc) | -90.88 | -82.92 |
| held SINAD (dB) | 57.11 | 56.53 |
| V2 THD (dBc) | -70.66 | -80.38 |
| V2 HD2 (dBc) | -71.11 | -83.68 |
| amplitude (Vpp) | 0.7920 | 0.7979 |
| agree.thd_diff_db | | -8.81 |

## Mechanisms in the model
The model's integrators and ladder follow the circuit's charge equations, so the distortion it
gives comes from the parts below.

- Amplifier gain against output level, from the inverting DC sweep of `benches/model_gain.sp`.
- Settling in each phase: slewing at the block bench's rates until the remaining step is
  slew rate times tau, then a single exponential. At tt ota2 slews down at 4.1 V/us, which is
  its 140 uA class-A sink into its load (slew rate = I/C), and up at 15 V/us.
- V2's jump at each P2. C_fb's bottom plate F comes from VCM and connects to V2, so V2 is kicked
  toward VCM by about 0.45 (V2 - VCM), and ota2 pulls it back. Pulling down runs on the fixed
  sink, so the recovery differs above and below VCM. `benches/model_jump.sp` holds ota2 with C_B
  at nine levels from 0.5 to 1.3 V, with C_fb and int1's bswr switches on V2 and rcout as its
  load, and the model bench turns each run into V2's mean deviation in 18 intervals from the
  start of P2 to the next. The ladder then sees V2 plus the interval's deviation at V2's level.
- The converter's kick. Each track starts by sharing OUT's charge with the 2 pF capacitor that
  reset left at VCM, OUT = (C2 OUT + C_ADC VCM) / (C2 + C_ADC), and the ladder refills it.

At tt the jump runs give the following (model bench, `signoff sim signoff/duntone.toml model
--corner tt` of ea79ab4, schematic):

| V2 level | 0.5 V | 0.9 V | 1.3 V |
|---|---|---|---|
| deviation 2 ns into P2 (mV) | +183 | -11 | -175 |
| deviation 60 ns into P2 (mV) | -0.04 | 0.00 | +0.02 |
| area from P2 to the next P2 (mV ns) | +17.6 | -9.4 | -29.2 |

The jump is close to linear in V2's level, so it adds little even-order distortion. Run alone
on the parameter file of the agree run above with the deviations set to zero, the model's held
THD is -75.8 dBc, against -75.3 dBc with them.

## What is left out, and why
- The converter's switches. Both are bootstrapped, and the converter bench reads -104.0 dBc at tt
  with an ideal sine through rcout (Bench converter switches, results). Their level-dependent
  resistance and charge stay out of the model.
- A per-clock even-order error in each integrator's step. Fitting each clock's V1 and V2 steps
  to the biquad's linear terms and the squares of V1 and V2 about VCM, over clocks 150 to 600 of
  a 600-clock tone deck run at tt, gave about -8e-5 per volt for int1 and -1.2e-4 per volt for
  int2, with 6 and 17 uV rms left over. Put into the model, these moved its THD by 0.3 dB. To
  reach the chain's V2 the model needed about ten times as much, so we did not keep them.

## Cause
Not fully found. The gap sits in V2 itself, inside the loop. The held tone reads 4.2 dB more THD
than V2 on the chain and 5.1 dB more in the model, so the ladder and the converter add about the
same on each side. The chain's V2 carries HD2 at about -71 dBc in each 500-clock stretch of the
agree run from clock 400 on, and the model's is near -84 dBc. The chain's per-clock steps fit
the linear difference equations to within 6 and 17 uV rms (the 600-clock run above), so an
error that the integrators accumulate does not explain it.

Much of V2's HD2 on transistors comes from the simulator's tolerance. We ran the biquad alone, a
copy of the tone deck without the converter and the logic with BIT driven from the resonator's
first 1000 bits, at tt and read V2 3 ns before each P1 ends over clocks 400 to 1000:

| run | V2 THD (dBc) | V2 HD2 (dBc) |
|---|---|---|
| tone deck's tolerances (trtol 15, default reltol) | -67.8 | -68.6 |
| without rcout on V2 | -68.4 | -70.2 |
| reltol 1e-4 | -73.6 | -75.9 |
| reltol 3e-5 | -74.1 | -76.6 |
| DL driven through 250 ohm instead of the DAC | -73.0 | -74.5 |
| DL driven through 250 ohm, reltol 1e-4 | -75.6 | -80.3 |
| filter model, agree run above, clocks 400 to 2000 | -80.4 | -83.7 |

At the default reltol of 1e-3 the chain's own step error adds about 7 dB of HD2 to V2, as it
scattered the converter's pedestals (Bench converter switches, time-step scatter). With reltol at
1e-4 and the DAC's plate driven from a source the biquad comes within a few dB of the model on
V2's HD2, so the DAC cell is the next suspect for what is left. The run at reltol 1e-4 took 3.6
times the Newton iterations of the run at the deck's tolerances, and reltol 3e-5 moved V2's
HD2 by only 0.7 dB more, so 1e-4 is close to converged.

## Fix
None yet, and agree_thd stays missed.
- Run the agree bench's own chain at reltol 1e-4 so that the figure it compares with is not
  the simulator's. At 3.6 times the iterations its chain run would grow from about 18 minutes
  to about an hour at tt.
- Find what the DAC cell adds to V2's HD2 at reltol 1e-4 and model it from a block run of the
  DAC with int1.
- The tone bench's THD rows are read at the same loose tolerance, so their figures are likely
  pessimistic by several dB.
