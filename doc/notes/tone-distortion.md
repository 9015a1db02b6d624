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
