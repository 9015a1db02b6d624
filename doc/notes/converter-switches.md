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

## Pedestal
With 4 um switches the dc_level_mismatch row failed in the clean-clone sign-off run of 03c334b:
one of the eight samples at tt read 1.085 % against 1 %, and the nominal DC error at tt had
grown to 0.59 %. Runs of the dc bench with int1's bias at 10 and 12.5 uA, and with and without
ota2's class-AB sink, gave the same nominal figure within 0.04 %, so neither change was the
cause. The track switch leaves its channel charge on the 2 pF when it opens. Its boost holds the
gate at a constant 0.7 VDDA above the input, so the charge is much the same at every level and
shows as an offset of the held samples, which the DC level row reads but the fitted sine of the
converter bench does not. The old transmission gates had cancelled much of it between their two
devices.

The switch is now 1 um wide. Converter bench, schematic, `signoff sim` at each corner:

| switch width | offset_mv at tt | residual_mv, worst | track_error_mv, worst | gate_oxide_v, worst |
|---|---|---|---|---|
| 4 um | -2.03 | 0.023 (tt) | 0.042 (ss_hot) | 1.64 (ff_hot) |
| 2 um | -0.87 | 0.021 (ff_hot) | 0.089 (ss_hot) | 1.72 (ff_hot) |
| 1 um | -0.44 | 0.017 (ss_hot) | 0.199 (ss_hot) | 1.77 (ff_hot) |

The gate node carries less of the switch's own capacitance at 1 um, so the boost rises, and the
oxide still stays under 1.98 V. A converter of the field would cancel the pedestal with a
differential input or a dummy switch, and the bench's single-ended one does not.
