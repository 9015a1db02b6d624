# Bench converter switches

## Symptom
With the bench's first converter, an ideal 0.8 Vpp sine through rcout left held samples up to
16.2 mV off the fitted sine at ss_cold (THD -39.6 dBc), against 0.13 to 0.17 mV at the other
corners. In the chain's tone run of 3b8b101 the held samples at ss_cold left the fit by up to
15.6 mV, and no start time was found. We had put this down to V2 and its jump at each P2 running
into int2's output range at 1.62 V.

## Cause
The converter's track and reset switches were kit transmission gates. At ss, 1.62 V and -40 C
they barely conduct between about 0.85 and 0.95 V, so the capacitor tracked slowly near VCM and
the reset left it anywhere from 0.79 to 1.01 V. V2's range was not involved.

## Fix
Both switches are now bootstrapped NMOS devices (`adc_switch` in `benches/adc_load.spice`),
each bootstrapped from its driven side (OUT for the track switch, VCM for the reset switch) so
that no boost charge comes out of the held sample.

We first placed bsw itself. It conducts at every level at ss_cold, but each track and each reset
closes it over terminals up to 0.4 V apart while its gate rises a full VDDA above one of them. At
ff_hot, with trtol at 7, the gate oxide of the reset switch saw 2.09 V and that of the track
switch 2.03 V, over the 1.98 V that a 1.8 V device may see. `adc_switch` is bsw with one boost
unit and about 25 fF from the gate to the boost capacitor's bottom plate. The divider rides on
the bottom plate, so it lowers the boost to about 0.7 VDDA (1.18 V at ss_cold, 1.37 V at ff_hot
during the track) and still keeps it constant over the input.

Results of the converter bench (ideal sine through 50 ohm into rcout, 200 held samples from
12 us, schematic, `signoff sim signoff/duntone.toml converter` at each corner):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| residual_mv | 0.023 | 0.008 | 0.008 | 0.014 |
| thd_dbc | -104.0 | -97.8 | -98.0 | -94.8 |
| gate_oxide_v | 1.56 | 1.43 | 1.45 | 1.64 |

## Time-step scatter
At ngspice's default reltol of 1e-3 the pedestal that each track leaves scatters by about
0.15 mV from one hold to the next, with the time steps. In the converter bench at tt with trtol
at 7 that read as -75 dBc of THD, and as -102 dBc with reltol at 1e-4. The converter bench runs at 1e-4. The chain
benches run at the default, so their held samples carry this scatter.
