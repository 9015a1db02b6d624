# duntone

duntone is an on-chip sine stimulus for the built-in self-test of ADCs, built in SKY130. A
digital resonator with a one-bit sigma-delta modulator folded into its loop makes a bitstream at
the 4 MHz bench clock. A one-bit switched-capacitor DAC, a Fleischer-Laker SC biquad of two
two-stage Miller OTAs and an RC pole turn it into a 9948.73 Hz tone (163 cycles in 65536 clocks)
of 0.8 Vpp about 0.9 V, which drives the 2 pF sampling capacitor of the ADC under test. The tone
amplitude is set by a capacitor ratio and the bench references, so it holds across supply and
temperature without trim.

```
 CLK ──► clkgen ──► P1 P1E P2 P2E (and complements) ────┬────────────┬────────────┐
           │ CKL                                         │            │            │
           ▼                                             ▼            ▼            ▼
 ┌───────────────────────┐ BIT  ┌─────┐  DL  ┌──────────┐ V1 ┌────────┐ V2 ┌───────┐ OUT
 │ resonator with sigma- ├buf_2►│ dac ├─────►│   int1   ├───►│  int2  ├───►│ rcout ├───► 2 pF ADC
 │ delta, a1 shift, a2 mux│     └─────┘      │ OTA, CDS │◄───┤  OTA   │    │ R, C  │     sampling C
 └───────────────────────┘    VREFP VREFN    └──────────┘ V2 └────────┘    └───────┘
 IREF ──► bias ──► IB1, IB2        VCM = 0.9 V, VREFP = 1.3 V, VREFN = 0.5 V (bench)
```

The datasheet, with the pins, the programming sequence and the electrical characteristics of a
sign-off run, is [`doc/datasheet.md`](doc/datasheet.md). The logic's ports, configuration frame
and flags, its reset and the largest amplitude the configuration accepts at each frequency are
in [`doc/logic.md`](doc/logic.md).

## Results

Every chain bench simulates int1 from its extracted layout (capacitance-only extraction) and the
other blocks from their schematics. The figures come from the clean-clone `.ci/run` of commit
3b8b101 (SIGNOFF OPEN for both configurations, with only the rows in `signoff/pending` open). The
column before it is the clean-clone run of c633f14, with the old single RC pole, and is kept for
comparison. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and
ff_hot (1.98 V, 125 C), and the worst corner is given in parentheses.

| row | figure | limit | one pole (c633f14) | ladder (3b8b101) | status |
|---|---|---|---|---|---|
| tone_amplitude | tone.amp_err_pct | at most 2 % | 0.469 % | 0.855 % | met |
| tone_amplitude_corners | tone.amp_err_pct | at most 2 % | 0.893 % (ss_hot) | 1.513 % (ss_hot) | met |
| dc_level | dc.err_pct | at most 1 % | 0.546 % (ff_hot) | 0.340 % (ff_hot) | met |
| dc_level_mismatch | dc.err_pct, 8 seeds at tt | at most 1 % | 0.705 % (seed 6) | 0.392 % (seed 8) | met |
| supply_current | idd.analog_ma | at most 0.9 mA | 0.434 mA | 0.434 mA | met |
| int1_settling | settle.int1_ns | at most 110 ns | 90.8 ns (ss_hot) | 91.0 ns (ss_hot) | met, held open by int1.toml |
| ota1_phase_margin | loop.ota1_pm_deg | at least 55 deg | 62.6 deg (ff_hot) | 62.6 deg (ff_hot) | met |
| ota2_phase_margin | loop.ota2_pm_deg | at least 55 deg | 80.8 deg (ff_hot) | 81.7 deg (ff_hot) | met |
| tone_bit_errors | tone.bit_errors | 0 | 0 | 0 | met |
| clock_feedthrough | tone.clock_feedthrough_mv | at most 2 mV | 12.7 mV (ff_hot) | 1.87 mV (ff_hot) | met |
| int2_output_range | ota_gain.out_high_70db_v | at least 1.33 V | 1.352 V (ss_hot) | 1.351 V (ss_hot) | met |
| rcout_track_time_constants | rcout.track_taus | at least 6 | 4.60 (ss_hot) | 1.96 (ss_hot) | missed, pending |
| ripple_rejection_stretch | ripple.rejection_db | at least 40 dB (stretch) | 28.0 dB (ff_hot) | 27.9 dB (ff_hot) | missed |
| sndr | model.sndr_db | at least 52 dB | 65.7 dB (ff_hot) | 65.7 dB (ff_hot, model) | met |
| sndr_stretch | model.sndr_db | at least 58 dB (stretch) | 65.7 dB (ff_hot) | 65.7 dB (ff_hot, model) | met |
| thd | model.thd_dbc | at most -60 dBc | -83.7 dBc (ff_hot) | -83.7 dBc (ff_hot, model) | met |
| model_agreement | agree.amp_diff_pct | at most 1 % | | 0.488 % (tt) | met |
| flow_violations | flow.route_violations | 0 | 0 | 0 (flow) | met |
| flow_setup_slow, flow_hold_slow | flow slacks, ss_100C_1v60, 5 % derate | at least 0 | 194.79 ns, 0.843 ns | 196.23 ns, 0.810 ns | met |
| flow_setup_fast, flow_hold_fast | flow slacks, ff_n40C_1v95, 5 % derate | at least 0 | 198.08 ns, 0.221 ns | 198.59 ns, 0.218 ns | met |
| rtl_bench | rtl.failures | 0 | 0 (RTL) | 0 (RTL) | met |
| example_frequency | rtl.example_freq_err_ppm | at most 20 ppm | 15.83 ppm | 15.83 ppm (RTL) | met |
| example_amplitude | rtl.example_amp_err_pct | at most 1 % | 0.00075 % | 0.00075 % (RTL) | met |
| example_phase | rtl.example_phase_err_deg | at most 1 deg | 0.00002 deg | 0.00002 deg (RTL) | met |
| rtl_reset | reset.unknown_outputs | 0 | 0 | 0 (Icarus) | met |

The single RC pole (6.6 kohm, 10 pF) passed to OUT both the jump of V2 at each P2 and V2's own
steps, which at the tone's steepest leave 3.2 mV peak to peak through that pole on their own.
rcout is now a two-stage ladder, and the worst hold window reads 1.09 to 1.87 mV over the
corners. Its slow mode, about 170 ns at tt, leaves the converter's held samples lower, so the
tone amplitude error grew and the DC error, which read high, fell. The track budget of six time
constants can not be met together with the feedthrough and stands open
(`doc/notes/clock-feedthrough-out.md`).

The first drawing of int1 moved the dc level at tt from 0.19 % to 0.82 %, and three of the eight
mismatch samples went over 1 %. Three changes brought the extracted chain inside every row
(`doc/notes/int1-extracted-dc.md`, `doc/notes/int2-offset-dc-level.md`):
- The switch cell was redrawn with short risers, which cut the capacitance on its gate, boost
  and bottom-plate nodes and the gate's coupling to V1 from 3.9 to 0.37 fF.
- int1's switches became `bswr`, whose boost capacitor is lifted from a reference pin. The two
  that close S and Y take VCM, so at turn-off the capacitor's charge no longer passes through V1
  while the switch still conducts.
- int2 got its own amplifier, ota2, with a mirror of sixteen times the area, because int2's
  offset reaches V2 through C_d. It also holds 70 dB up to 1.35 V and closes int2_output_range.

The filter model (`model/`, a real-number SystemVerilog model run with the RTL in Icarus) takes
its amplifier, switch and capacitor figures from block simulations at each corner and reads 65.7
to 66.2 dB SNDR over 0 to 100 kHz and -84.1 to -83.7 dBc THD (model bench, CI run of 3b8b101).
Its kT/C noise is an estimate from a seeded generator sized by each switched capacitor, and
amplifier noise is left out. At 0.54 of full scale, above the 0.415 that the configuration now
accepts at 9.95 kHz, its THD is -82.5 dBc and the range flag stays low. The agree bench runs its
own chain tone and the model over the same 2000 clocks at tt and compares the amplitude and the
held THD. The model now also drives the ladder with V2's jump at each P2, taken from block
runs of ota2 with C_fb and rcout, and the model bench reads -80.8 dBc of THD at tt (model bench
of ea79ab4). On THD the model did not agree with the transistors before ota2's class-AB sink:
over the last 1600 of 2000 clocks at tt it held a tone with -75.3 dBc of THD against -66.5 dBc
on the chain, 8.8 dB off where agree_thd allows 3 dB (agree bench of 9e01226, note "Filter model
against the transistors on THD"). The logic goes through the kit's stock OpenROAD flow on sky130hd at 4 MHz
(`scripts/flow.sh`, `doc/flow.png`) with no detailed-route or antenna violation.

The tone bench gives 0.7940 Vpp at the converter against a prediction of 0.8008 Vpp at tt, with
0 bit errors against the integer model over 800 bits. It fits the samples that the 2 pF
capacitor holds, with the capacitor reset to VCM before each track. The mean of OUT over a
bitstream period reads 0.6 to 1.1 % low at the four corners, because each reset draws charge
through rcout (dc.avg_err_pct), and a sine fitted to OUT itself reads 1.5 to 2.3 % low
(tone.out_amp_err_pct). Further tone figures, int1 extracted (CI run of 3b8b101):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start_us, reset to a tone within 1 % | 53.7 | none | 52.7 | 54.7 |
| fit_residual_mv, largest held sample off the fit | 1.22 | 15.6 | 0.91 | 1.15 |
| clock_feedthrough_mv, worst hold window | 1.43 | 1.09 | 1.27 | 1.87 |
| clock_feedthrough_median_mv | 1.11 | 0.86 | 0.92 | 1.50 |

These tone figures were taken with the bench's first converter, whose track and reset switches
were kit transmission gates. At ss_cold those gates barely conduct between about 0.85 and 0.95 V,
and the reset left the 2 pF anywhere from 0.79 to 1.01 V. That, and not V2's range, is why the
held samples left the fitted sine by up to 16 mV and no start time was given there. The same
converter fed an ideal sine through rcout held samples up to 16.2 mV off the fit at ss_cold, against
0.13 to 0.17 mV at the other corners. The converter now has bootstrapped track and reset switches
(`benches/adc_load.spice`), and the converter bench holds it to 0.5 mV at every corner
(converter_fit_residual). The chain's tone figures at ss_cold have not been rerun with it.
Figures of the converter bench (ideal 0.8 Vpp sine through 50 ohm into rcout, 200 held samples,
rcout and the converter on the schematic, `signoff sim signoff/duntone.toml converter` at each
corner):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| residual_mv, largest held sample off the fit | 0.023 | 0.008 | 0.008 | 0.014 |
| thd_dbc, harmonics 2 to 5 of the held samples | -104.0 | -97.8 | -98.0 | -94.8 |
| track_error_mv, capacitor against OUT 5 ns before the hold | 0.019 | 0.033 | 0.042 | 0.017 |
| gate_oxide_v, largest voltage across a switch's gate oxide | 1.56 | 1.43 | 1.45 | 1.64 |

The switches are bsw's circuit with a 25 fF capacitor from the gate to the boost capacitor's
bottom plate, which sets the gate about 0.7 VDDA above the input. With the full VDDA of bsw, each
track and each reset closes the switch over terminals up to 0.4 V apart, and the gate oxide saw
2.09 V at ff_hot (`doc/notes/converter-switches.md`).

In the idd bench the clock phases and the boosted gate of int1's integrating switch
reach their working levels within the first clock after a 1 us supply ramp.

![tone at tt](doc/tone.png)

`doc/tone.png` is the tone bench at tt with int1 extracted, drawn from the CI run of 3b8b101 by
`make datasheet`. The grey trace is V2, whose spikes at the start of each P2 come from the
feedback units of int1 being connected to it. rcout's ladder keeps them off OUT.

Figures that are not rows, from block benches on the schematic: the OTA has 73.2 to 76.0 dB of
DC gain at VCM and draws 190 to 200 uA, and its slew rate (10 to 15 V/us) is below the plan's
20 V/us. The bootstrapped switch's on-resistance varies 1.18:1 over 0.5 to 1.35 V at ss_cold.
The crossings of the corners (`doc/design_review.rst`) found rcout and int2's output range short,
and nothing else. int2's range is now closed by ota2. The crossings were not rerun with the ladder.

### int1 layout

![int1](doc/int1.png)

int1 is drawn by `layout/int1.tcl` from the kit's generators in Magic, 432.7 x 344.3 um
(148,970 um2). The capacitor array is 25 x 25 units with C_dac and C_fb interleaved at its
centre, C_d in two point-symmetric columns, C_A around them and a ring of dummies. The OTA's
input pair and mirror are common-centroid, and the six switches are one cell placed six times.
The switch cell carries its tracks just above its transistors, with the boost capacitor over the
tracks, which keeps 12 fF on its gate node against 27.5 fF in the first drawing, where the dc
level moved with it (`doc/notes/int1-extracted-dc.md`).
DRC (KLayout and Magic), LVS (631 devices, 15 ports) and extraction pass, and the planted fault
(one C_fb unit wired to D) is caught by LVS. Extracted capacitance to C_A's floating plate Y and
to the summing node S, from `scripts/coupling.py` on signoff's extracted netlist:

| pair | capacitance |
|---|---|
| Y to DL | 0.305 fF |
| Y to F | 0.022 fF |
| Y to P2E | 0.048 fF |
| S to P1E | 0.051 fF |
| S or Y to any other clock phase | 0 |

Magic also reports 5.7 to 6.2 fF between the plates of every MIM unit on top of the kit's
device, which moves C_dac and C_fb alike.

int1's own sign-off (`signoff/int1.toml`) simulates the extracted int1 alone in
`benches/int1_settle.sp`. Its neighbours are bench sources and loads:

| pin | in the testbench |
|---|---|
| P1, P1B, P1E, P1EB, P2, P2B, P2E, P2EB | 1 ns edges through 200 ohm and 40 fF of wire, timed as clkgen's outputs at ss_hot (its slowest corner) at every corner |
| IB1 | 12.5 uA with 5 Mohm and 110 fF, the bias block's output device |
| DL | VREFP or VREFN from each P1 to the next P2 and VCM in P2, through the DAC's 250 ohm; twelve ones, then zeros |
| V2 | VCM through 600 ohm, about 1/gm of ota2's output device, with 280 fF |
| V1 | 330 fF for C_in2 and the wire |
| VCM | 0.9 V through 100 ohm with the DAC's 5.4 pF of decoupling |

`signoff run signoff/int1.toml` on this branch ends SIGNOFF PASS: settling reads 58.8 (ss_cold)
to 90.2 ns (ss_hot) against 110 ns, where the chain reads 66.3 to 90.96 ns with int1 extracted
(settle bench of duntone.toml, `signoff sim`). The testbench holds V2 at VCM, so V2's jump at
each P2 is missing from it, and the two benches differ most at ss_cold (58.8 against 68.4 ns).

### Sign-off cost

A clean-clone `bash .ci/run` of commit 3b8b101 on this machine (eight cores, empty HOME, with a
copy of the shared lock beside it and little else running) took 24.8 minutes and 141 core-minutes
(user and system time of all its processes) and exited 0 with both configurations OPEN. That is
within the 240 core-minutes on this machine, but machines of our kind differ by up to about 2.8
times in speed, and a slower one would need some 395 core-minutes, more than two cores give in
2 hours. The 17 chain runs that the locked rows ask for (four tone, twelve dc and the agree
bench's own chain) take some 90 of them. A looser vntol or a longer maximum step did not shorten
a dc run (55 against 54 to 60 s over 100 clocks at tt), because the switch edges set the step.
The longest run of each bench, with eight runs sharing the eight cores:

| bench | runs | longest run | limit |
|---|---|---|---|
| tone (800 clocks, logic in d_cosim) | 4 | 445 s | 50 min |
| agree (its own 800-clock chain and the model, tt) | 1 | 363 s | 50 min |
| dc (600 clocks), with 8 mismatch samples | 12 | 345 s | 45 min |
| flow (stock OpenROAD flow, two threads) | 1 | 463 s | 52 min |
| ripple (80 us) | 4 | 152 s | 15 min |
| loop | 4, and 4 more for the planted Miller fault | 77 s | 10 min |
| settle, chain and int1.toml | 8 | 60 s | 10 min |
| model (block figures and the Icarus record) | 4, and 4 more for the planted fault | 42 s | 4 min |
| idd | 1 | 37 s | 10 min |
| rcout, ota_gain | 8 | 2 s | 5 min |

Any XSPICE instance makes ngspice drop trtol to 1 for the whole circuit, which had tripled the
time points of the benches with the logic. `set xtrtol=15` and `trtol=15` put every chain bench
back on the analog step control, and moved the tone and dc figures at tt by less than 0.01 % of
their span (`doc/notes/chain-run-time.md`).

## Design

- The resonator follows Yin and He, "Sinusoidal Signal Generator for ADC Testing in Mixed-Signal
  SOC", sections 2.1 and 2.2. The quantiser levels are +-2, the mux feeds -+2 a2, and the
  modulator's NTF 1 - (2 - a1 a2) z^-1 + z^-2 puts its zeros on the resonator's poles. The
  product setting is a1 = 2^-6, a2 = 0.0156295 and a tone amplitude of half of full scale.
- The biquad is non-inverting from the DAC plate DL, with DC gain C_dac/C_fb = 33/16. int1
  integrates in P2 and samples its own offset in P1 (correlated double sampling). Its V2
  feedback units are returned to VCM in P1 and connected between the held V2 and the summing
  node in P2. The damping capacitor sits across int1. int2 samples V1 at the end of P2 and
  integrates in P1.
- Switches above VREFN are bootstrapped NMOS cells (`bsw`, `bsw_small`). int1's six switches are
  `bswr`, whose boost capacitor is lifted from a separate reference pin, so the switches that
  close S and Y take their boost from VCM and not from V1. The OTAs have an NMOS input pair at
  0.9 V. int2's amplifier (`ota2`) has a mirror of sixteen times the area of int1's, because
  int2's offset reaches V2 through C_d while int1's is removed by CDS.
- rcout is a two-stage ladder of res_high_po and MIM units: 3.2 kohm into 30 pF, then 1.8 kohm
  into 20 pF at OUT. Its first pole filters V2's steps and the jump at each P2, which keeps the
  4 MHz at OUT under 2 mV peak to peak. OUT's 20 pF supplies the converter's kick, and the
  ladder refills it within the track, though more slowly than the six time constants of the
  plan (`doc/notes/clock-feedthrough-out.md`).

The capacitor sizes, the nominal gains and the predicted amplitude are in
`python/duntone/design.py`. `doc/design_review.rst` keeps the faults found in the plan and what
covers each, and `doc/notes/` the design failures met on the way, each with its cause and fix.

| block | file | ports |
|---|---|---|
| bias | circuits/bias.spice | VDDA VSS IREF IB1 IB2 |
| clkgen | circuits/clkgen.spice | VDDA VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CKL |
| bsw, bsw_small | circuits/bsw.spice, circuits/bsw_small.spice | VDDA VSS CK A B |
| bswr | circuits/bswr.spice | VDDA VSS CK R A B |
| dac | circuits/dac.spice | VDDA VSS BIT P1 P1B P2 P2B VREFP VREFN VCM DL |
| ota, ota2 | circuits/ota.spice, circuits/ota2.spice | VDDA VSS IB INP INN OUT |
| int1 | circuits/int1.spice, layout/int1.tcl | VDDA VSS IB1 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DL V2 V1 |
| int2 | circuits/int2.spice | VDDA VSS IB2 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB V1 V2 |
| rcout | circuits/rcout.spice | V2 OUT VSS (MID inside) |
| cmp | circuits/cmp.spice | VDDA VSS IB3 VCM AIN VDC STROBE CMP (IB3 not yet in bias) |
| chain | circuits/chain.spice | VDDA VDDD VSS CLK IREF VREFP VREFN VCM BITIN CKL OUT |
| resonator | rtl/resonator.sv, rtl/resonator_cosim.sv, rtl/resonator_logic.spice | d_cosim: VDDD VSS CKL RST BIT; ports and frame in doc/logic.md |

## Running it

Sign-off uses `signoff`, the machine's tested sign-off command, which the project needs and
does not contain. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`. The tools of the machine image are also needed:
ngspice 45 with vlnggen, Verilator, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`.

On a fresh machine, the main job (the tone at typical, and its plot in `doc/tone.png`):

    python3 -m pip install numpy scipy pytest matplotlib && make tone

and the tests:

    python3 -m pip install numpy scipy pytest matplotlib && make test

`bash .ci/run` installs what it uses, builds the logic, the kit's buffer netlist and int1's
layout, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

| target | what it does |
|---|---|
| make build | the Verilator model for d_cosim (build/cosim), the kit buffer with junction areas (build/kit) and int1's layout |
| make layout | int1's GDS (build/layout) and its netlist without wire loads for LVS (build/lvs) |
| make test | pytest: the integer model, the measurements and the design's nominal figures |
| make tone | the tone bench at one corner (CORNER=tt by default) and its plot |
| make signoff | signoff run on every configuration |
| make flow | the logic through the stock OpenROAD flow (build/flow), its figures and doc/flow.png |
| make rtl-check | the rtl and reset benches and their tests |
| make datasheet RUN="signoff run of <commit>" | the datasheet's characteristics, doc/tone.png, doc/model_spectrum.png and doc/corners.png from build/signoff |
| make recorded BENCH=b CORNER=c | a block bench kept out of CI (bsw_ron, offset_cds, v2_offset, clkgen, dac, bias, bswr_gate), from benches/recorded.toml |
| signoff sim benches/crossings.toml BENCH --corner C | a block bench at a crossing of the corners (ss_cold_typ, ff_hot_low, ff_cold_high, ss_hot_rclow, ff_cold_rchigh) |
