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

RESULTS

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
