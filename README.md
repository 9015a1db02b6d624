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

## Results

All figures below come from the schematic (no block is drawn yet) or from the RTL and the
integer model, in one `signoff run signoff/duntone.toml` on this machine (SIGNOFF OPEN, with only
the rows of parts not built yet open). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).

| row | figure | limit | worst | corner | status |
|---|---|---|---|---|---|
| tone_amplitude | tone.amp_err_pct | at most 2 % | 0.255 % | tt | met, schematic |
| tone_amplitude_corners | tone.amp_err_pct | at most 2 % | 0.373 % | ff_hot | met, schematic |
| dc_level | dc.err_pct | at most 1 % | 0.261 % | ff_hot | met, schematic |
| dc_level_mismatch | dc.err_pct, 8 seeds | at most 1 % | 0.718 % | tt, seed 8 | met, schematic |
| supply_current | idd.analog_ma | at most 0.9 mA | 0.428 mA | tt | met, schematic |
| int1_settling | settle.int1_ns | at most 110 ns | 85.5 ns | ss_hot | met, schematic |
| ota1_phase_margin | loop.ota1_pm_deg | at least 55 deg | 65.0 deg | ff_hot (P1) | met, schematic |
| ota2_phase_margin | loop.ota2_pm_deg | at least 55 deg | 99.9 deg | ff_hot (P2) | met, schematic |
| rtl_bench | rtl.failures | 0 | 0 | | met, RTL |
| example_frequency | rtl.example_freq_err_ppm | at most 20 ppm | 15.83 ppm | | met, RTL |
| example_amplitude | rtl.example_amp_err_pct | at most 1 % | 0.00075 % | | met, RTL |
| example_phase | rtl.example_phase_err_deg | at most 1 deg | 0.00002 deg | | met, RTL |
| rtl_reset | reset.unknown_outputs | 0 | 0 | | met, Icarus |
| ripple_rejection_stretch | ripple.rejection_db | at least 40 dB (stretch) | 25.4 dB | ff_hot | missed, schematic |
| sndr, thd, model_agreement, sndr_stretch | model, agree | | | | not built |
| flow rows | flow | | | | not built |

The tone bench gives 0.8029 Vpp at the converter against a prediction of 0.8009 Vpp at tt.
It fits the samples that the 2 pF capacitor holds, with the capacitor reset to VCM before each
track. The dc bench also judges the held sample. The mean of OUT over a bitstream period reads
1.2 to 1.7 % low at the four corners, because each reset draws charge through rcout. Both figures
are printed (tone.out_amp_err_pct, dc.avg_err_pct). In the idd bench the clock phases reach their full level before the end of a 1 us supply ramp,
and the boosted gate of int1's integrating switch reaches its working level within the first
clock after it.

![tone at tt](doc/tone.png)

`doc/tone.png` is the tone bench at tt (schematic, `make tone`). The grey trace is V2, whose
spikes at the start of each P2 come from the feedback units of int1 being connected to it.
`signoff/pending` lists what is not met or not built yet.

Figures that are not rows, from block benches on the schematic: the OTA has 74 to 77 dB of DC
gain and draws 190 to 200 uA, and its slew rate (10 to 15 V/us) is below the plan's 20 V/us. The
bootstrapped switch's on-resistance varies 1.18:1 over 0.5 to 1.35 V at ss_cold.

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
- Switches above VREFN are bootstrapped NMOS cells (`bsw`, `bsw_small`). The OTAs have an NMOS
  input pair at 0.9 V.
- rcout is 6.6 kohm of res_high_po with its own 10 pF, so a 500 ns track of the ADC lasts six
  time constants even when the ADC returns its capacitor to VCM before each track.

The capacitor sizes, the nominal gains and the predicted amplitude are in
`python/duntone/design.py`. `doc/design_review.rst` keeps the faults found in the plan and what
covers each, and `doc/notes/` the design failures met on the way, each with its cause and fix.

| block | file | ports |
|---|---|---|
| bias | circuits/bias.spice | VDDA VSS IREF IB1 IB2 |
| clkgen | circuits/clkgen.spice | VDDA VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CKL |
| bsw, bsw_small | circuits/bsw.spice, circuits/bsw_small.spice | VDDA VSS CK A B |
| dac | circuits/dac.spice | VDDA VSS BIT P1 P1B P2 P2B VREFP VREFN VCM DL |
| ota | circuits/ota.spice | VDDA VSS IB INP INN OUT |
| int1 | circuits/int1.spice | VDDA VSS IB1 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DL V2 V1 |
| int2 | circuits/int2.spice | VDDA VSS IB2 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB V1 V2 |
| rcout | circuits/rcout.spice | V2 OUT VSS |
| chain | circuits/chain.spice | VDDA VDDD VSS CLK IREF VREFP VREFN VCM BITIN CKL OUT |
| resonator | rtl/resonator.sv, rtl/resonator_cosim.sv, rtl/resonator_logic.spice | d_cosim: VDDD VSS CKL RST BIT |

## Running it

Sign-off uses `signoff`, the machine's tested sign-off command, which the project needs and
does not contain. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`. The tools of the machine image are also needed:
ngspice 45 with vlnggen, Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`.

On a fresh machine, the main job (the tone at typical, and its plot in `doc/tone.png`):

    python3 -m pip install numpy scipy pytest matplotlib && make tone

and the tests:

    python3 -m pip install numpy scipy pytest matplotlib && make test

`bash .ci/run` installs what it uses, builds the logic and the kit's buffer netlist, runs the
tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

| target | what it does |
|---|---|
| make build | the Verilator model for d_cosim (build/cosim) and the kit buffer with junction areas (build/kit) |
| make test | pytest: the integer model, the measurements and the design's nominal figures |
| make tone | the tone bench at one corner (CORNER=tt by default) and its plot |
| make signoff | signoff run on every configuration |
| make rtl-check | the rtl and reset benches and their tests |
| make recorded BENCH=b CORNER=c | a block bench kept out of CI (bsw_ron, offset_cds, clkgen, dac, bias), from benches/recorded.toml |
