# Distortion of the held tone

## Symptom
The filter model read -84 dBc of THD, while the transistors gave -62.5 dBc in the samples that
the converter holds at tt, -60.3 dBc at ss_hot and -39.9 dBc at ss_cold (2400-clock tone runs of
507f2ab, int1 extracted, harmonics 2 to 5 fitted at their known frequencies). HD2 led at every
corner. V2 read at the end of P1 gave -68.6 dBc, so most of the distortion arose in the biquad and
grew between V2 and the held sample.

## Cause
Each source below was found by one change at a time on the tone bench.

- The bench converter's transmission gates. They barely conduct near VCM at ss_cold, and at the
  other corners they cost about 4 dB (Bench converter switches). With bootstrapped switches the
  held tone reads -66.5 dBc at tt.
- ota2's fixed sink. At the start of each P2 int1's V2 feedback units connect between V2 and the
  summing node, and V2 jumps by 160 to 300 mV. ota2's output sank a fixed 140 uA, and V2's
  recovery depended on its level. The transient reaches OUT through the ladder. A class-AB sink
  took the held THD at tt from -66.5 to -74.3 dBc.
- Amplifier current in general. Doubling both bias currents gave -76.8 dBc at tt, but it costs
  int1's ota its 70 dB range and ota2 its output range (see the attempts).
- The simulator's step control. At the chain benches' trtol of 15 and the default reltol, V2's
  HD2 in the biquad alone reads -68.6 dBc at tt against -75.9 dBc at a reltol of 1e-4 (Filter
  model against the transistors on THD). The tone bench's THD figures are therefore pessimistic
  by several dB, and the tone bench cannot run at that reltol within the CI budget.
- int1's settling at ss_hot. There the held THD stayed at -59.2 to -59.6 dBc whatever was done to
  ota2, and V2 carried the same HD2 from 60 ns before the end of P1 to its end, so V2 itself had
  settled. int2 samples V1 at the end of P2, and at ss_hot and 1.62 V int1 left V1 just short of
  settled there, by an amount that depends on the step (its settling row allows 0.1 %, which is
  -60 dB). The same corner at 1.8 V read -68.5 dBc, and 12.5 uA into int1 instead of 10 uA
  read -76.5 dBc.

## Attempts
All runs are `signoff sim signoff/duntone.toml tone` on scratch copies, schematic, with the
bootstrapped converter, 2000 clocks, harmonics fitted to the held samples of the last 1600.

| attempt | corner | held THD | HD2 | V2 THD | other figures |
|---|---|---|---|---|---|
| as built | tt | -66.5 dBc | -66.6 | -70.7 | amplitude 1.10 %, feedthrough 1.45 mV |
| IB1 and IB2 doubled in bias | tt | -76.8 dBc | -78.8 | -77.7 | idd 0.828 mA; ota2's 70 dB range ends at 0.96 V at ss_cold against 1.33 V, and int1's ota stays under 70 dB there |
| IB2 doubled | tt | -71.5 dBc | -72.3 | -73.1 | ota2's range falls as above |
| IB1 doubled | tt | -67.9 dBc | -68.1 | -72.0 | int1's ota under 70 dB at ss_cold |
| ota2 at twice the width and current, same C_c | tt | -68.5 dBc | -68.9 | -71.2 | ranges kept |
| the same with IB1 doubled | tt | -72.7 dBc | -73.4 | -74.7 | int1's ota under 70 dB at ss_cold |
| V2 through a bsw closed in P1 ahead of the ladder | tt | -71.2 dBc | -71.6 | -70.0 | amplitude 2.21 %, feedthrough 3.22 mV, both over their limits |
| class-AB sink, C_ab 1 pF | tt | -72.3 dBc | -73.0 | -71.2 | |
| class-AB sink, C_ab 2 pF | tt | -74.3 dBc | -76.3 | -71.3 | idd 0.435 mA, loop and ranges as before |
| class-AB sink, C_ab 1 pF | ss_cold | -79.8 dBc | -88.0 | -74.5 | |
| class-AB sink, C_ab 1 pF | ff_hot | -67.3 dBc | -68.3 | -66.2 | |
| as built | ss_hot | -59.4 dBc | -59.6 | -58.8 | amplitude 1.75 % |
| class-AB sink, C_ab 1 pF | ss_hot | -59.4 dBc | -59.6 | -59.5 | amplitude 1.74 % |
| class-AB sink, C_ab 2 pF | ss_hot | -59.5 dBc | -59.7 | -59.8 | |
| class-AB sink, ota2's output device twice as wide | ss_hot | -59.2 dBc | -59.4 | -59.6 | ota2's 70 dB range 1.41 V |
| ota2's output device twice as wide | ss_hot | -59.6 dBc | -59.9 | -59.1 | |
| class-AB sink 1 pF, references through 1 ohm instead of 100 ohm | ss_hot | -60.5 dBc | -60.8 | -60.5 | |
| class-AB sink 1 pF, VDDA at 1.8 V | ss_hot | -68.5 dBc | -69.3 | -68.7 | |
| class-AB sink 1 pF, IB1 at 12.5 uA | ss_hot | -76.5 dBc | -78.4 | -73.6 | amplitude 1.48 %; int1's ota keeps 70 dB from 0.379 to 1.209 V at ss_hot |

## Fix
- ota2's sink is class AB (ota2, section class-AB sink). Its gate is coupled to n1 by C_ab of
  2 pF and held at the mirror's bias through about 200 kohm, so the quiescent current, the output
  range and the loop are those of the class-A stage. With it the idd bench read 0.435 mA at tt,
  the loop bench 88.7 degrees for ota2 at ff_hot and the ota_gain bench 1.35 V at ss_hot.
- The bias block gives int1 12.5 uA (xmp1 at 120 um). int1's ota is drawn, so its current is the
  only thing that can change without a new layout. At 12.5 uA its 70 dB range at ss_hot is 0.379
  to 1.209 V, which still holds the product tone's V1 of 0.625 to 1.175 V, and configure() takes
  the new range. 15 uA would leave 0.420 to 1.152 V, which does not.
- With both changes the agree bench's own chain read -75.1 dBc at tt, against -77.5 dBc in the
  model (with IB1 still at 10 uA). The figures at every corner with int1 extracted are those of
  the sign-off run in the README.

## Sign-off figures
With both changes, the clean-clone CI run of a127f4f (int1 extracted, bootstrapped converter
switches 1 um wide) gave:

| corner | held THD | HD2 | HD3 | SINAD | V2 THD | model THD, held, whole period |
|---|---|---|---|---|---|---|
| tt | -79.97 dBc | -82.89 | -89.12 | 57.55 dB | -77.12 dBc | -85.77 dBc |
| ss_cold | -72.92 dBc | -74.88 | -80.18 | 57.89 dB | -73.53 dBc | -81.92 dBc |
| ss_hot | -78.51 dBc | -80.87 | -88.29 | 58.38 dB | -75.86 dBc | -83.95 dBc |
| ff_hot | -73.24 dBc | -74.10 | -83.29 | 56.86 dB | -73.53 dBc | -89.69 dBc |

The held tone meets -60 dBc with 12.9 dB to spare at its worst corner, and the stretch aim of
-70 dBc at every corner. V2 misses its stretch aim of -76 dBc at three corners.

## Floor of the window
The tone bench fits DC, the tone and four harmonics to the 400 samples held in the last 1600
clocks. The modulator's noise is not periodic in that window, and its projection onto the four
harmonic frequencies reads as THD. With noise of power P_n and a carrier of power P_c, each
fitted component takes about 2 P_n / N of it, so four harmonics read

    THD_floor = 10 log10(4 x 2 / N) - SINAD = -17.0 - 57.5 = -74.5 dBc   (N = 400)

We checked this on the filter model's own record at tt (model bench of a127f4f): its held THD
is -85.8 dBc over a whole bitstream period, but -70.8 to -78.5 dBc (median -74.0) over 400-sample
windows of the same steady state. V2 read at the end of P1 gives -83.9 dBc over the whole period
and -71.5 to -81.9 dBc (median -75.0) over 1600-clock windows. The chain's held THD of -72.9 to
-80.0 dBc and V2's -73.5 to -77.1 dBc therefore sit at this floor, and a 2000-clock run cannot
tell the circuit's distortion below about -75 dBc apart from the noise. The agree bench runs the
same bitstream through the model and the chain, so the modulator's share of the floor is common
to both. The model's kT/C estimate and the chain's step error are not, and the harmonics do not
agree one by one (HD2 -82.9 dBc on the chain against -89.5 dBc in the model, HD3 -89.1 against
-81.0 dBc). Telling the circuit's distortion below the floor needs a window of a whole bitstream
period, 65536 clocks, which only the model can run.
