# duntone sine stimulus datasheet

duntone is a sine source for the built-in self-test of an on-chip ADC in SKY130. A digital
resonator with a one-bit sigma-delta modulator in its loop makes a bitstream at the 4 MHz clock.
A one-bit switched-capacitor DAC, a Fleischer-Laker SC biquad of two Miller OTAs and a passive RC
pole turn the bitstream into a 9948.73 Hz tone (163 cycles in 65536 clocks) of 0.8 Vpp about
0.9 V, which drives the 2 pF sampling capacitor of the converter under test. The amplitude is
set by a capacitor ratio and the references, so it holds over supply and temperature without
trim. The block is specified for 52 dB SNDR over 0 to 100 kHz, a supply of 1.62 to 1.98 V and
-40 to 125 C.

```
                          VDDD                                 VDDA, VSS
                           │                                       │
                 ┌─────────┴───────┐       ┌───────────────────────┴─────────────────────────┐
  RST ──────────►│ resonator       ├─BIT──►│ BITIN ─► buf_2 ─► dac ─► int1 ─► int2 ─► rcout  ├─► OUT ─► 2 pF ADC
  cfg_data ─────►│ logic, with its │       │                    ▲      ▲          │          │   │     sampling C
  cfg_enable ───►│ sigma-delta     │       │         VREFP, VREFN      └────V2────┘          │   │
  cfg_target ───►│ loop, memory B, │◄─CKL──┤ CKL ◄─ clkgen ◄─ CLK      VCM                   │   │
  overload ◄─────┤ STROBE and the  │       │ bias ◄─ IREF                                    │   │
  out_of_range ◄─┤ CMP capture     │       └─────────────────────────────────────────────────┘   │
  cmp_out ◄──────┤                 ├─DCBIT─► buf_2 ─► dcgen ─VDC─►┌─────┐                          │
  cmp_first ◄────┤                 ├─STROBE► buf_2 ──────────────►│ cmp │◄─AIN────────────────────┘
                 │                 │◄─CMP───────────────────────── └─────┘
                 └─────────────────┘
```

The analog chain contains the clock generator (clkgen), which makes the non-overlapping phases
P1 and P2, their early copies and the logic clock CKL from CLK, and the bias block, which
mirrors IREF to both amplifiers. A kit buffer (sky130_fd_sc_hd__buf_2) on VDDD takes the
bitstream into the DAC. int1 integrates in P2 and samples its own offset in P1, and int2
samples V1 at the end of P2 and integrates in P1. rcout is a two-stage RC ladder of res_high_po
and MIM between V2 and OUT: 3.2 kohm into 30 pF, then 1.8 kohm into 20 pF at OUT.

Beside the stimulus sit the digitiser's blocks. dcgen averages memory B's 1024-bit pattern into
VDC through a reference-switched inverter and two stages of 2 Mohm and 10 pF. cmp samples AIN and
VDC on capacitor islands and decides at each STROBE whether AIN lies above VCM + 2 (VDC - VCM).

## Pins

The analog top is the chain with the resonator logic beside it. BIT of the logic is wired to
BITIN of the chain, and CKL of the chain clocks the logic.

| Pin | Direction | Block | Function | Level in the testbenches |
|---|---|---|---|---|
| VDDA | supply | chain | analog supply: bias, clocks, DAC, amplifiers, switches | 1.62 to 1.98 V, 1.8 V typical |
| VDDD | supply | logic, kit buffer | digital supply, moves with VDDA | same as VDDA |
| VSS | ground | both | ground of both supplies | 0 V |
| CLK | input | chain | master clock, square wave at VDDA levels | 4 MHz, 50 % duty, 2 ns edges, through 50 ohm |
| IREF | input | chain | bias current into a diode-connected NMOS | 10 uA into the pin |
| VREFP | input | chain | upper DAC reference | 1.3 V through 100 ohm |
| VREFN | input | chain | lower DAC reference | 0.5 V through 100 ohm |
| VCM | input | chain | common mode of both integrators and the converter's reset level | 0.9 V through 100 ohm |
| OUT | output | chain | the tone, into the converter's track switch and 2 pF | 0.8 Vpp about VCM |
| BITIN | input | chain | bitstream from the logic | BIT |
| CKL | output | chain | logic clock from clkgen | to the logic's clock input |
| RST | input | logic | reset, active high, asserted asynchronously and released through two flip-flops on CKL | released in P1 of clock 4 |
| cfg_data | input | logic | serial configuration data, sampled on the rising edge of CKL | tied low |
| cfg_enable | input | logic | low to shift a frame, rising to load it | tied low |
| cfg_target | input | logic | low for the resonator's frame, high for memory B | tied low |
| AIN | input | cmp | the signal to digitise, OUT or the converter's own input | a bench source in the cmp bench |
| BIT | output | logic | bitstream, high for the +2 level | to BITIN |
| cmp_out | output | logic | the comparator's last decision, taken on the edge on which STROBE falls | RTL benches |
| cmp_first | output | logic | high while cmp_out holds the first sample of a record | open |
| overload | output | logic | sticky flag, the loop has overloaded | open |
| out_of_range | output | logic | sticky flag, x1 has left its range | open |

DCBIT, STROBE, CMP and IB3 are internal. IB3 (10 uA, sunk by the comparator) is not yet an
output of the bias block, and the comparator's testbench feeds it.

The references and IREF are fixed in the testbenches and do not follow the supply corner. In
every chain testbench the logic runs in d_cosim from its reset presets, which are the product
tone. Its wrapper ties cfg_data, cfg_enable and cfg_target low and leaves both flags open, so the
configuration pins are verified in the RTL benches alone.

## Operation

The converter is assumed to sample OUT at fclk/4 (1 MHz), with 500 ns of track and 500 ns of hold,
and to return its capacitor to VCM in the 150 ns before each track, as a converter that reuses its
array would. The testbenches model it with two bootstrapped switches and 2 pF. Its phase against
CLK is the user's to set. P2 follows each rising edge of CLK and P1 each falling edge. In the
testbenches the reset starts 36.5 ns after a rising edge of CLK, early in P2, and the track starts
and ends 188.5 ns after one, in P1. The reset must start early in P2 or in P1: it draws the
capacitor's charge through the VCM pin, which int1 takes as its reference, and a reset late in P2
disturbs V1 after it has settled and leaves int1 outside its 0.1 % settling when P2E ends. The
settling figure in the characteristics comes from the settle testbench, which holds the converter
in track. Each track shares the charge of rcout's 20 pF at OUT with a capacitor at VCM, and the
ladder refills OUT from its 30 pF and from V2 within the track. Its slow mode of about 170 ns
leaves the held samples some 0.3 % of the swing low at tt and 0.6 % at ss_hot, which the tone and
DC rows include. The tone amplitude is defined by the samples that the converter holds.

VREFP, VREFN and VCM come from sources of 100 ohm in every testbench, and the figures below hold
for sources of at most that. The DAC draws its charge from VREFP and VREFN and both integrators
and the converter return charge to VCM at every clock, so a larger source impedance adds a
bit-dependent error to the tone. With 1 ohm sources the held THD at ss_hot moved by 1 dB
(tone testbench, schematic, with an earlier bias of int1).

After RST is released, both integrators start from their rails, and the chain recovers through
the whole biquad loop. A test program must wait for the start time given in the
characteristics before it takes samples, because earlier samples read a wrong amplitude. The
start time is measured from the release of RST to the first held sample after which no sample
leaves 1 % of the fitted tone's span.

### Configuration

Reset loads the product tone (a1 = 2^-6, a2 = 0.0156295, half of full scale), so the block
needs no programming for its own test tone. Another tone is loaded through a 108-bit serial
frame of four words, shift (a1 = 2^-shift), a2, x1(0) and x2(0), sent most significant bit
first:

1. Assert RST. The loop takes its first step on the third rising edge of CKL after RST falls.
2. From that edge on, hold cfg_enable low and present the 108 frame bits on cfg_data, one per rising edge of CKL.
   The loop keeps running on its old words meanwhile.
3. Raise cfg_enable and hold it high. The first rising edge with cfg_enable high loads the
   frame, clears the modulator and both flags, and takes the place of one loop step.

Memory B is written in the same way with cfg_target high. The write starts with cfg_enable high:
raise cfg_target, then hold cfg_enable low for 1026 edges while cfg_data carries the STROBE phase
(two bits, most significant first) and then pattern bits 0 to 1023, then raise cfg_enable, and
lower cfg_target an edge later. The tone runs on through the write only when cfg_enable has been
high since reset or since the last resonator load. After a reset with cfg_enable low, the
resonator's shift register has shifted cfg_data on every edge, so the first rise of cfg_enable or
of cfg_target replaces the tone with whatever that register holds. Load the product frame first
(steps 2 and 3), or hold cfg_enable high through reset. The patterns of levels 256 to 768
hold 256 runs of ones each (`python/duntone/patterns.py`), so that every level carries the same
offset from the switches' edges. After a new pattern the ladder needs up to about 0.5 ms to
settle within 0.4 mV.

### Digitising

For each level k of a set, the test program writes pattern k, waits for the ladder, and reads one
decision a sample (cmp_out after each STROBE) over 1024 samples from the record's first sample,
which cmp_first marks. A sample's value is the number of levels below it, and the tone's amplitude
and harmonics are fitted at their known frequencies. The STROBE phase must put STROBE after the
converter's sample and the island's reconnection, 260 ns after STROBE, where its kick of up to
2 mV has decayed by the next sample: with the testbenches' converter, phase 2 (STROBE 311.5 ns
after the sample).

The port table, the bit positions of the frame, the thresholds of both flags and the largest
amplitude that the configuration accepts at each frequency are given in
[Resonator logic](logic.md), sections Ports, Configuration frame, Flags and Configuration
limits.

## Electrical characteristics

The table below is written by `scripts/datasheet.py` from a finished sign-off run and must not
be edited by hand. It is regenerated, together with the model spectrum and the corner plot,
with one command:

    make datasheet RUN="signoff run of <commit>"

Each figure names its testbench and its netlist. Every chain testbench simulates int1 from its
extracted layout (capacitance only) and the other blocks from their schematics. The rcout and
ota_gain testbenches run single blocks on their schematics. The filter model is a real-number
SystemVerilog model run with the resonator RTL in Icarus, with its amplifier, switch and
capacitor figures taken from block simulations at the same corner. The logic rows come from the
RTL in Icarus and from the kit's stock OpenROAD flow, which times its own slow and fast library
corners.

<!-- characteristics: generated by scripts/datasheet.py from a sign-off run; do not edit -->

Figures from the clean-clone CI sign-off run of 3b8b101: duntone verdict OPEN, int1 verdict OPEN. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Min and max name their corner and typ is tt. A dash for min and max marks a row that is held at one corner only.

#### Output tone

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Tone amplitude at the converter | 2 pF held samples, fitted over clocks 400 to 800 | 0.7887 (ss_hot) | 0.794 | 0.7965 (ff_hot) | Vpp | – | no limit | tone bench, int1 extracted, rest schematic |
| Tone amplitude error against the prediction | – | 0.5427 (ff_hot) | 0.8553 | 1.513 (ss_hot) | % | at most 2 % | met | tone bench, int1 extracted, rest schematic |
| Offset of the held tone from VCM | – | 0.095 (tt) | 0.095 | 0.469 (ss_cold) | mV | – | no limit | tone bench, int1 extracted, rest schematic |
| Start time, reset to a tone within 1 % of its span | – | 52.7 (ss_hot) | 53.7 | none at ss_cold | us | – | no limit | tone bench, int1 extracted, rest schematic |
| Clock feedthrough at OUT, median hold window | 4 MHz ripple while the converter holds | 0.858 (ss_cold) | 1.106 | 1.5 (ff_hot) | mVpp | aim: at most 2 mVpp | aim met | tone bench, int1 extracted, rest schematic |
| Clock feedthrough at OUT, worst hold window | 4 MHz ripple while the converter holds | 1.088 (ss_cold) | 1.428 | 1.873 (ff_hot) | mVpp | at most 2 mVpp | met | tone bench, int1 extracted, rest schematic |
| Bit errors against the integer model | first 800 bits after reset | 0 (every corner) | 0 | 0 (every corner) | bits | at most 0 bits | met | tone bench, int1 extracted, rest schematic |
| DC level error | bitstream density 3/4 | 0.01954 (tt) | 0.01954 | 0.3396 (ff_hot) | % | at most 1 % | met | dc bench, int1 extracted, rest schematic |
| DC level error with mismatch | 8 fixed-seed samples at tt, typ is their median | 0.04988 (sample 7) | 0.2063 | 0.3916 (sample 8) | % | at most 1 % | met | dc bench, int1 extracted, rest schematic |
| Model against transistors, tone amplitude | – | – | 0.4877 | – | % | at most 1 % | met | agree bench, int1 extracted, rest schematic |

#### Filter model

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| SNDR, 0 to 100 kHz | 65536-sample coherent record at OUT | 65.73 (ff_hot) | 66.02 | 66.22 (ss_cold) | dB | at least 52 dB, stretch at least 58 dB | met, stretch met | model bench, model |
| THD, harmonics 2 to 5 | – | -84.05 (ss_cold) | -83.84 | -83.73 (ff_hot) | dBc | at most -60 dBc | met | model bench, model |
| SNDR of the held samples | the samples that the 2 pF capacitor holds, 1 MHz | 64.1 (ff_hot) | 64.57 | 65.01 (ss_cold) | dB | – | no limit | model bench, model |
| Noise and distortion at OUT, 0 to 100 kHz (estimate) | kT/C of the switched capacitors, no amplifier noise | 137.4 (ss_cold) | 140.9 | 145.9 (ff_hot) | uV rms | – | no limit | model bench, model |

#### Supply

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Supply current from VDDA | tone running | – | 0.4342 | – | mA | at most 0.9 mA | met | idd bench, int1 extracted, rest schematic |
| Supply ripple rejection | 100 kHz on VDDA, 20 log10(in / out) | 27.88 (ff_hot) | 30.49 | 34.48 (ss_hot) | dB | stretch at least 40 dB | stretch missed | ripple bench, int1 extracted, rest schematic |

#### Filter blocks

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| First integrator settling to 0.1 % | – | 66.3 (tt) | 66.3 | 90.96 (ss_hot) | ns | at most 110 ns | met | settle bench, int1 extracted, rest schematic |
| Phase margin, int1 amplifier | – | 62.58 (ff_hot) | 70.19 | 77.86 (ss_cold) | deg | at least 55 deg | met | loop bench, int1 extracted, rest schematic |
| Phase margin, int2 amplifier | loaded by rcout and 2 pF | 81.66 (ff_hot) | 91 | 101.1 (ss_cold) | deg | at least 55 deg | met | loop bench, int1 extracted, rest schematic |
| Time constants of rcout in one 500 ns track | – | 1.957 (ss_hot) | 2.651 | 3.349 (ff_hot) | – | at least 6 | missed | rcout bench, schematic |
| int2 output range at 70 dB gain, upper end | – | 1.351 (ss_hot) | 1.587 | 1.744 (ff_hot) | V | at least 1.33 V | met | ota_gain bench, schematic |

#### Logic

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| RTL against the integer model, failing cycles | product and example settings | – | 0 | – | – | at most 0 | met | rtl bench, RTL in Icarus |
| Unknown outputs after reset | – | – | 0 | – | – | at most 0 | met | reset bench, RTL in Icarus |
| Detailed-route and antenna violations | – | – | 0 | – | – | at most 0 | met | flow bench, gate level, stock OpenROAD flow |
| Setup slack, slow library corner | 4 MHz, 5 % derate | – | 196.2 | – | ns | at least 0 ns | met | flow bench, gate level, stock OpenROAD flow |
| Hold slack, slow library corner | 4 MHz, 5 % derate | – | 0.81 | – | ns | at least 0 ns | met | flow bench, gate level, stock OpenROAD flow |
| Setup slack, fast library corner | 4 MHz, 5 % derate | – | 198.6 | – | ns | at least 0 ns | met | flow bench, gate level, stock OpenROAD flow |
| Hold slack, fast library corner | 4 MHz, 5 % derate | – | 0.218 | – | ns | at least 0 ns | met | flow bench, gate level, stock OpenROAD flow |

#### int1 layout

| Figure | Value | Status | Source |
|---|---|---|---|
| Area of int1 | 148,970 um2 | – | drawn layout |
| Extracted wiring capacitance | 6,784 fF | – | extracted layout |
| DRC | no violation | pass | extracted layout |
| LVS | 631 devices and 15 ports match | pass | extracted layout |
| int1 settling to 0.1 %, worst corner | 90.96 ns (ss_hot) | open: bias, clkgen, dac, int2, rcout has no layout yet; met on the schematic | settle bench, int1, sky130_fd_sc_hd__buf_2 extracted, rest schematic |

#### Not met in this run

- Start time, reset to a tone within 1 % of its span at ss_cold: none, a held sample at 166.890 us in the fit window lies outside the limit, so the tone is not valid within the run (tone bench, int1 extracted, rest schematic).
- Supply ripple rejection: 27.88 (ff_hot) to 34.48 dB (ss_hot) against stretch at least 40 dB (ripple bench, int1 extracted, rest schematic).
- Time constants of rcout in one 500 ns track: 1.957 (ss_hot) to 3.349 (ff_hot) against at least 6 (rcout bench, schematic).
- int1 settling in int1's own sign-off: 90.96 ns (ss_hot), held open (report: bias, clkgen, dac, int2, rcout has no layout yet; met on the schematic) (settle bench, int1, sky130_fd_sc_hd__buf_2 extracted, rest schematic).

<!-- end characteristics -->

The measurements behind the rows are these:

- Tone amplitude. The chain runs 2000 clocks from reset, and a sine at the known tone frequency
  is fitted to the held samples of clocks 400 to 800. The prediction is the amplitude equation of the
  resonator times (VREFP - VREFN)/2, the nominal DC gain of 33/16 and the biquad's and RC pole's
  responses at the tone, which make 0.4 V of amplitude at the product setting.
- Clock feedthrough. Each hold window of the last 400 clocks, less 20 ns at each end, is
  resampled at 1 ns, a straight line is taken out, and the peak to peak of the rest is the
  window's figure. The median and the worst window are given.
- Supply ripple rejection. 100 kHz of ripple on VDDA is compared with the same frequency at
  OUT, both averaged over whole bitstream periods, as 20 log10(ripple in / ripple out).
- Supply current. The mean current from VDDA over 40 clocks, taken after 40 clocks of running
  with the tone on. The current from VDDD was not measured.
- Settling and phase margins. int1's settling is timed from the clock edge that starts the
  transfer phase to the point where its output stays within 0.1 % of the step. The phase
  margins are read with each amplifier's loop broken inside its switched-capacitor loop in the
  charge-transfer phase, with real loads.
- SNDR and THD. The model's record at OUT is 65536 samples long and holds 163 tone cycles, so
  no window is applied. SNDR is taken over 0 to 100 kHz and THD over harmonics 2 to 5.
- THD on transistors. DC, the tone and harmonics 2 to 5 are fitted by least squares at their
  known frequencies to the 400 samples that the converter holds in the last 1600 of the tone
  testbench's 2000 clocks. SINAD is the tone against everything else in those samples, 0 to
  500 kHz, with no noise in the transient. V2 is read 3 ns before each P1 ends. The modulator's
  noise projected onto the four harmonics sets a floor of about -74.5 dBc on a 400-sample fit.

### Noise

The noise figure is an estimate. The model adds the kT/C noise of each switched capacitor from
a seeded Gaussian generator whose spread is set by that capacitor: C_dac in both phases, the
capacitors that int1's switches leave on its summing node, C_in2 of int2, the ladder's noise on
rcout's output capacitor and the converter's own sampling. Amplifier noise, thermal and flicker, is not
modelled, and no noise analysis of the clocked transistor chain was run. The row gives the
noise and distortion of the model's record over 0 to 100 kHz, computed from its amplitude and
SNDR, so it also holds the modulator's shaped quantisation noise and the harmonics.

### Curves

![model spectrum](model_spectrum.png)

The model's spectrum at OUT at the corner of the lowest SNDR, drawn with the bins and the
rectangular window of the SNDR figure (`scripts/datasheet.py`). The shaded band is the 0 to
100 kHz of the SNDR. The line near 1 MHz comes from the converter's tracks at fclk/4, each of
which shares OUT's charge with a capacitor at VCM.

![tone at tt](tone.png)

The transistor tone at tt with int1 extracted, over the whole 2000-clock run of the tone
testbench, drawn by `scripts/plot_tone.py` from the same sign-off run as the table (`make
datasheet`). The grey trace is V2, whose spikes at the start of each P2 come from int1's feedback
units being connected to it. rcout's ladder keeps them off OUT.

![corners](corners.png)

The tone amplitude error and the DC level error at the four corners, with the eight mismatch
samples of the DC level at tt as crosses and the limits dashed (`scripts/datasheet.py`).

![int1 layout](int1.png)

int1 as drawn in Magic from the kit's generators (`scripts/layout_png.py`). The capacitor array
is 25 x 25 units with C_dac and C_fb interleaved at its centre, and the OTA's input pair and
mirror are common-centroid.

## Unmet figures

The figures that the run does not meet are listed at the end of the characteristics. The open
work behind them is this:

- rcout's slow mode completes fewer than six time constants in one track (rcout bench). The
  ladder that keeps the clock feedthrough at OUT under 2 mV peak to peak must be that slow, and
  any RC network fast enough for six time constants leaves 9 to 18 mV of feedthrough (Clock
  feedthrough at OUT, sections Attempts and Fix). The held error that the budget guards stays
  inside the DC level and tone rows.
- Supply ripple rejection misses its stretch row of 40 dB at every corner. The stretch row
  gates nothing.
- THD of V2 at the end of P1 misses its stretch row of -76 dBc at some corners. The stretch row
  gates nothing, and the held tone meets its own stretch row of -70 dBc. Over the 1600 clocks of
  the fit, the modulator's noise alone reads -71.5 to -81.9 dBc of V2's THD in the filter model,
  against -83.9 dBc over a whole bitstream period, so a run of 2000 clocks can not judge this
  row (Distortion of the held tone, section Floor of the window). Part of V2's figure is also
  the simulator's step error at the chain testbenches' tolerances (note "Filter model against
  the transistors on THD").
- int1's switches xsy and xscds lift their gate from VCM while their channel follows V1, so the
  stress on their gate oxide grows as V1 falls. configure()'s V1 bound of 0.66 V covers the
  running tone only, and leaves out the turn-on overshoot of the boosted gates (Resonator logic,
  section Configuration limits). In the running tone the reset preset takes V1 down to 0.625 V
  (integer model and the design equations), which puts 2.01 V across the oxide of xsy and xscds at
  ff, 1.98 V and -40 C with high MIM capacitance (bswr_gate recorded bench, schematic, with the
  channel held at fixed levels), so configure() refuses that tone and accepts at most 0.415 of
  full scale at 9.95 kHz. Each start from reset, and each restart of the clock on powered
  integrators, takes V1 below the bound and puts more than 1.98 V across the oxide of xsy and
  xscds at every corner, whatever the tone, and the preset tone's own turn-on overshoot of the
  boosted gates also passes 1.98 V at tt and ff_hot. No testbench records these gates in the
  chain.
- The start time at the other corners is set by the integrators' rail start. A reset of V1 and
  V2 to VCM with the logic's reset would leave only the loop's own settling (Start time of the
  tone, section Fix).

The DC level generator (dcgen) and the comparator (cmp) are built on the schematic and pass their
own block testbenches, except the comparator's trip bow. Neither is on the chain: the tone
testbench carries neither, and the bias block has no IB3 output yet, so the comparator's
testbench feeds it. The digitiser runs in the model only (digitise testbench), where its
amplitude row is met and its THD row is not: the trip bow sets most of the miss, and the floor of
a 1024-sample window would leave the row short without it.
