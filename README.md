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

 logic: memory B ──DCBIT──► dcgen ──VDC──►┌─────┐
        STROBE ──────────────────────────►│ cmp ├──CMP──► logic: cmp_out, cmp_first
        AIN (OUT, or the ADC's own input) ►└─────┘
```

For self-test of the converter's input, the same core can digitise a periodic signal. Memory B
holds a one-bit pattern whose mean sets a DC level, dcgen averages it into VDC, and the comparator
decides at each STROBE whether AIN lies above VCM + 2 (VDC - VCM). Counting the decisions at
each of many levels gives every sample of the record. dcgen, cmp and the logic are built on the
schematic and signed off as blocks, and the whole digitiser runs in the model (digitise bench).
The bias block has no IB3 yet and the tone bench does not carry the comparator, and the digitised
THD is not yet within 3 dB of the tone's, because of the comparator's trip bow (`signoff/pending`).

The datasheet, with the pins, the programming sequence and the electrical characteristics of a
sign-off run, is [`doc/datasheet.md`](doc/datasheet.md). Its characteristics are still those of
the clean-clone CI sign-off run of 3b8b101: `scripts/datasheet.py` has had rows for dcgen and cmp
since ed8fb95, but the characteristics were not regenerated afterwards. The logic's ports,
configuration frame and flags, its reset and the largest amplitude the configuration accepts at
each frequency are in [`doc/logic.md`](doc/logic.md).

## Results

Every chain bench simulates int1 from its extracted layout (capacitance-only extraction) and the
other blocks from their schematics. The figures come from the clean-clone `.ci/run` of commit
bd05442 (SIGNOFF OPEN for duntone, with only the rows in `signoff/pending` open, and SIGNOFF PASS
for int1). The column before it is the clean-clone run of 3b8b101, before the purity work: a
converter of kit transmission gates, ota2 with a class-A sink and 10 uA into int1. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), and the
worst corner is given in parentheses. The rows of dcgen and cmp are in their own section below.

| row | figure | limit | before (3b8b101) | now (bd05442) | status |
|---|---|---|---|---|---|
| tone_amplitude | tone.amp_err_pct | at most 2 % | 0.855 % | 1.085 % | met |
| tone_amplitude_corners | tone.amp_err_pct | at most 2 % | 1.513 % (ss_hot) | 1.494 % (ss_hot) | met |
| tone_thd | tone.thd_dbc | at most -60 dBc | | -72.92 dBc (ss_cold) | met |
| tone_thd_stretch | tone.thd_dbc | at most -70 dBc (stretch) | | -72.92 dBc (ss_cold) | met |
| tone_v2_thd_stretch | tone.v2_thd_dbc | at most -76 dBc (stretch) | | -73.53 dBc (ss_cold) | missed |
| dc_level | dc.err_pct | at most 1 % | 0.340 % (ff_hot) | 0.589 % (ss_hot) | met |
| dc_level_mismatch | dc.err_pct, 8 seeds at tt | at most 1 % | 0.392 % (seed 8) | 0.778 % (seed 4) | met |
| supply_current | idd.analog_ma | at most 0.9 mA | 0.434 mA | 0.484 mA | met |
| int1_settling | settle.int1_ns | at most 110 ns | 91.0 ns (ss_hot) | 81.5 ns (ss_hot) | met |
| ota1_phase_margin | loop.ota1_pm_deg | at least 55 deg | 62.6 deg (ff_hot) | 65.5 deg (ff_hot) | met |
| ota2_phase_margin | loop.ota2_pm_deg | at least 55 deg | 81.7 deg (ff_hot) | 88.5 deg (ff_hot) | met |
| tone_bit_errors | tone.bit_errors | 0 | 0 | 0 | met |
| clock_feedthrough | tone.clock_feedthrough_mv | at most 2 mV | 1.87 mV (ff_hot) | 1.74 mV (ff_hot) | met |
| int2_output_range | ota_gain.out_high_70db_v | at least 1.33 V | 1.351 V (ss_hot) | 1.351 V (ss_hot) | met |
| converter_fit_residual | converter.residual_mv | at most 0.5 mV | | 0.017 mV (ss_hot) | met |
| rcout_track_time_constants | rcout.track_taus | at least 6 | 1.96 (ss_hot) | 1.95 (ss_hot) | missed, pending |
| ripple_rejection_stretch | ripple.rejection_db | at least 40 dB (stretch) | 27.9 dB (ff_hot) | 28.8 dB (ff_hot) | missed |
| sndr | model.sndr_db | at least 52 dB | 65.7 dB (ff_hot) | 65.8 dB (ff_hot, model) | met |
| sndr_stretch | model.sndr_db | at least 58 dB (stretch) | 65.7 dB (ff_hot) | 65.8 dB (ff_hot, model) | met |
| thd | model.thd_dbc | at most -60 dBc | -83.7 dBc (ff_hot) | -80.9 dBc (ss_cold, model) | met |
| model_agreement | agree.amp_diff_pct | at most 1 % | 0.488 % (tt) | 0.730 % (tt) | met |
| agree_thd | agree.thd_diff_db | -3 to 3 dB | | 2.45 dB (tt) | met |
| flow_violations | flow.route_violations | 0 | 0 (flow) | 0 (flow) | met |
| flow_setup_slow, flow_hold_slow | flow slacks, ss_100C_1v60, 5 % derate | at least 0 | 196.23 ns, 0.810 ns | 124.83 ns, 0.371 ns (with memory B) | met |
| flow_setup_fast, flow_hold_fast | flow slacks, ff_n40C_1v95, 5 % derate | at least 0 | 198.59 ns, 0.218 ns | 124.95 ns, 0.120 ns (with memory B) | met |
| rtl_bench | rtl.failures | 0 | 0 (RTL) | 0 (RTL) | met |
| example_frequency | rtl.example_freq_err_ppm | at most 20 ppm | 15.83 ppm (RTL) | 15.83 ppm (RTL) | met |
| example_amplitude | rtl.example_amp_err_pct | at most 1 % | 0.00075 % (RTL) | 0.00075 % (RTL) | met |
| example_phase | rtl.example_phase_err_deg | at most 1 deg | 0.00002 deg (RTL) | 0.00002 deg (RTL) | met |
| rtl_reset | reset.unknown_outputs | 0 | 0 (Icarus) | 0 (Icarus) | met |

### Purity on transistors

The tone bench runs 2000 clocks and fits DC, the tone and harmonics 2 to 5 at their known
frequencies to the 400 samples that the converter holds in the last 1600 clocks. The same fit to
V2 at the end of each P1 gives V2's THD. The model's figures are from its own bench, over a whole
bitstream period after 4096 clocks.

| corner | held THD, chain | HD2 | HD3 | SINAD, chain | V2 THD, chain | THD, model, held | THD, model, OUT |
|---|---|---|---|---|---|---|---|
| tt | -79.97 dBc | -82.89 | -89.12 | 57.55 dB | -77.12 dBc | -85.77 dBc | -83.67 dBc |
| ss_cold | -72.92 dBc | -74.88 | -80.18 | 57.89 dB | -73.53 dBc | -81.92 dBc | -80.86 dBc |
| ss_hot | -78.51 dBc | -80.87 | -88.29 | 58.38 dB | -75.86 dBc | -83.95 dBc | -82.40 dBc |
| ff_hot | -73.24 dBc | -74.10 | -83.29 | 56.86 dB | -73.53 dBc | -89.69 dBc | -86.70 dBc |

Before this work the chain held -62.5 dBc at tt, -60.3 dBc at ss_hot and -39.9 dBc at ss_cold
(2400-clock runs of 507f2ab). Three things brought it down (`doc/notes/tone-distortion.md`):
- The bench's converter got bootstrapped track and reset switches. Its kit transmission gates
  barely conducted near VCM at ss_cold and cost about 4 dB at the other corners.
- ota2's sink became class AB, its gate coupled to the first stage through 2 pF, so V2 recovers
  from its jump at each P2 alike at every level.
- The bias block gives int1 12.5 uA instead of 10 uA, which settles V1 at ss_hot and 1.62 V.

The chain's figures lie at the floor of the 400-sample fit, about -74.5 dBc with the
modulator's noise at 57.5 dB SINAD. The model shows the same floor on its own record: -70.8 to
-78.5 dBc over 400-sample windows at tt, against -85.8 dBc over a whole period. A 2000-clock
chain run therefore cannot resolve distortion below about -75 dBc, and V2's stretch aim of -76
dBc is left unjudged rather than missed by the circuit. The agree bench runs its own 2000-clock
chain and the model on the same bitstream at tt and holds their THD within 3 dB: chain -79.97
dBc, model -77.52 dBc over the same window, 2.45 dB apart. Their harmonics differ one by one
(HD2 -82.9 against -89.5 dBc, HD3 -89.1 against -81.0 dBc), so the row shows agreement at the
floor and no more. The chain's figures are also somewhat pessimistic, because the chain benches
run at trtol 15 and the default reltol, at which V2's HD2 in the biquad alone reads -68.6 dBc
against -75.9 dBc at a reltol of 1e-4 (`doc/notes/model-thd-against-transistors.md`).

The model drives the ladder with V2's jump at each P2, taken from block runs of ota2 with C_fb
and rcout at each corner, besides the amplifier, switch and capacitor figures from block runs.
It reads 65.8 to 66.1 dB SNDR over 0 to 100 kHz. Its kT/C noise is an estimate from a seeded
generator sized by each switched capacitor, and amplifier noise is left out. At 0.54 of full
scale, above the 0.415 that the configuration accepts at 9.95 kHz, the model bench still runs a
tone to exercise the range flag, which stays low. The logic goes through the kit's stock
OpenROAD flow on sky130hd at 4 MHz (`scripts/flow.sh`, `doc/flow.png`) with no detailed-route or
antenna violation. With memory B it holds 1345 flip-flops on a die of 391 x 391 um (68,075 um2
of cells), against 289 x 289 um (35,533 um2) for the resonator alone.

### Tone and converter

The tone bench gives 0.7921 Vpp at the converter against a prediction of 0.8008 Vpp at tt, with
0 bit errors against the integer model over 2000 bits. It fits the samples that the 2 pF
capacitor holds, with the capacitor reset to VCM before each track. The mean of OUT over a
bitstream period reads 0.7 to 1.1 % low at the four corners in the dc bench, because each reset
draws charge through rcout (dc.avg_err_pct), and a sine fitted to OUT itself reads 1.7 to 2.1 %
low (tone.out_amp_err_pct). Further tone figures, int1 extracted (CI run of bd05442):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start_us, reset to a tone within 1 % | 53.7 | 51.7 | 52.7 | 54.7 |
| fit_residual_mv, largest held sample off the fit | 1.22 | 1.03 | 1.00 | 1.33 |
| clock_feedthrough_mv, worst hold window | 1.36 | 1.29 | 1.12 | 1.74 |
| clock_feedthrough_median_mv | 0.95 | 0.76 | 0.72 | 1.25 |

The bench's first converter had kit transmission gates for its track and reset switches. At
ss_cold they barely conducted between about 0.85 and 0.95 V, and the reset left the 2 pF
anywhere from 0.79 to 1.01 V. That, and not V2's range, is why the held samples once left the
fitted sine by up to 15.6 mV there and no start time was found. The converter now has
bootstrapped switches (`benches/adc_load.spice`), and the converter bench holds it to 0.5 mV at
every corner. Figures of the converter bench (ideal 0.8 Vpp sine through 50 ohm into rcout, 200
held samples, rcout and the converter on the schematic, CI run of bd05442):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| residual_mv, largest held sample off the fit | 0.006 | 0.016 | 0.017 | 0.013 |
| thd_dbc, harmonics 2 to 5 of the held samples | -99.8 | -89.9 | -88.8 | -96.4 |
| offset_mv, the pedestal that the switches leave | -0.44 | -0.34 | -0.38 | -0.52 |
| track_error_mv, capacitor against OUT 5 ns before the hold | 0.079 | 0.142 | 0.199 | 0.067 |
| gate_oxide_v, largest voltage across a switch's gate oxide | 1.68 | 1.55 | 1.56 | 1.77 |

The switches are bsw's circuit, 1 um wide, with a 25 fF capacitor from the gate to the boost
capacitor's bottom plate, which sets the gate about 0.7 VDDA above the input. With the full
VDDA of bsw the gate oxide saw 2.09 V at ff_hot. At 4 um the charge they leave on the 2 pF moved
the held level by -2.0 mV at tt, and one dc mismatch sample read 1.085 % (`doc/notes/converter-switches.md`).
The bench's VREFP, VREFN and VCM have 100 ohm of source impedance. The figures above need no
less, and the datasheet states it.

In the idd bench the clock phases and the boosted gate of int1's integrating switch
reach their working levels within the first clock after a 1 us supply ramp.

![tone at tt](doc/tone.png)

`doc/tone.png` is the tone bench at tt with int1 extracted, drawn from the CI run of bd05442 by
`make datasheet`. The grey trace is V2, whose spikes at the start of each P2 come from the
feedback units of int1 being connected to it. rcout's ladder keeps them off OUT.

Figures that are not rows: the model bench reads int1's OTA at 75.7 dB of DC gain at VCM and
24 to 33 V/us of slew at tt, and ota2 at 79.9 dB and 16.4 V/us. The bootstrapped switch's
on-resistance varies 1.18:1 over 0.5 to 1.35 V at ss_cold (schematic block bench). The crossings of the corners
(`doc/design_review.rst`) found rcout and int2's output range short, and nothing else. int2's
range is now closed by ota2. The crossings were not rerun with the ladder.

### DC level generator and comparator

Both blocks are built on the schematic and run in their own benches, not yet in the chain.
dcgen's reference-switched inverter drives two stages of 2 Mohm and 10 pF. Its bench feeds the
patterns as a source through 500 ohm and waits on the ladder's slow mode. The comparator's bench
finds the trip point at each AIN level with 12 decisions and then decides at 0.3 mV of overdrive
about it, with AIN behind 1.8 kohm and 20 pF and the bench's converter on it. Figures of the CI
run of bd05442, schematic:

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dcgen level error at k = 256, 512 and 768, mV | at most 0.8 | 0.135 | 0.198 | 0.281 | 0.176 |
| dcgen ripple, worst of k = 256, 511, 512 and 768, mV | at most 0.4 | 1.28 | 1.04 | 0.94 | 1.58 |
| dcgen settling to 0.4 mV from k = 256 to 768, us |  | 386 | 463 | 505 | 320 |
| dcgen mean current from VREFP and VREFN, uA | under 1 | 0.528 | 0.524 | 0.549 | 0.532 |
| dcgen VDC noise, 1 Hz to 1 MHz, `.noise` estimate, uV |  | 20.1 | 16.8 | 21.9 | 24.7 |
| cmp wrong decisions at 0.3 mV | 0 | 0 | 0 | 0 | 0 |
| cmp slowest decision, ns | at most 100 | 34.8 | 45.6 | 36.4 | 28.7 |
| cmp hysteresis, mV | under 0.3 | 0.115 | 0.0845 | 0.0802 | 0.0663 |
| cmp AIN kick at the next sample, mV | at most 0.05 | 0.0001 | 0.0011 | 0.0003 | 0.0033 |
| cmp VDC kick, mV | at most 0.1 | 0.0029 | 0.0024 | 0.0084 | 0.0076 |
| cmp current with IB3, uA | at most 60 | 11.6 | 11.4 | 11.6 | 16.1 |
| cmp AIN-referred noise, `.noise` estimate, uV |  | 241 | 185 | 261 | 300 |

These are the figures of the first cut. Since then the patterns hold 256 runs of ones at every
level (ripple 0.18 to 0.393 mV, level spread at most 0.016 mV), the comparator's switches divide
their boost (oxide at most 1.918 V) and its trip bow reads 1.99 to 2.41 mV, and the digitise bench
runs the whole digitiser in the model (amplitude within 0.003 to 0.069 %, THD 25.2 to 28.0 dB from
OUT's), in the clean-clone CI run of f417f0d, which also held the comparator on the tone bench and
missed clock_feedthrough and agree_thd with it (`doc/notes/dcgen.md`, `doc/notes/cmp.md`,
`doc/notes/digitiser.md`, `doc/notes/tone-bench-comparator.md`). Of the first cut: the ripple row is missed next to mid scale. A pattern of k = 511 ones keeps its error at
fclk/1024, which the ladder barely filters, while k = 256, 512 and 768 read 0.015 to 0.076 mV
(`doc/notes/dcgen-ripple-mid-scale.md`). Three to four times the RC, or patterns with a
second-order error, would be needed. The comparator's offset over eight mismatch samples at tt
is 1.06 to 3.37 mV in magnitude, against 5 mV. Its switches take their boost from VCM, and their gate oxide at ff with
AIN at 0.5 V was not simulated (about 2.2 V by estimate, against 1.98 V).

### Earlier changes

rcout was once a single RC pole (6.6 kohm, 10 pF), which passed V2's jump at each P2 and its
steps to OUT, 3.2 mV peak to peak at the tone's steepest. It is now a two-stage ladder whose slow
mode, about 170 ns at tt, keeps the track budget of six time constants open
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

`signoff run signoff/int1.toml` ends SIGNOFF PASS in the CI run of bd05442: settling reads
56.9 (tt) to 80.3 ns (ss_hot) against 110 ns, where the chain's settle bench reads 55.6 to
81.5 ns with int1 extracted. The testbench holds V2 at VCM, so V2's jump at each P2 is missing
from it, and the two benches differ most at ss_cold (65.7 against 58.3 ns).

### Sign-off cost

A clean-clone `bash .ci/run` of commit 4eacb01 on this machine (eight cores, empty HOME, with a
copy of the shared folder beside it and little else running) took 56.8 minutes and 344.6
core-minutes (user and system time of all its processes, from `/usr/bin/time`) and exited 0
(SIGNOFF OPEN for duntone, with only the rows in `signoff/pending` open, SIGNOFF PASS for int1),
at signoff's default of one run a core. Earlier runs cost 281.6 core-minutes in 78.5 minutes
(bd05442, four runs at a time, `doc/notes/chain-run-time.md`) and 239.4 in 49.1 minutes (a127f4f,
without dcgen, cmp and memory B). The sign-off is over the 240 core-minutes, and a machine of our
kind 2.8 times slower would need well over twice the two cores' 240 (ci_budget in
`signoff/pending`). The 17 chain runs that the locked rows ask for (four tone, twelve dc and the
agree bench's own chain) take some 150 of them. The longest run of each bench in the run of
4eacb01, from the first to the last file that the run wrote, against its limit (every run took
less than half of it):

| bench | runs | longest run | limit |
|---|---|---|---|
| agree (its own 2000-clock chain and the model, tt) | 1 | 1431 s | 125 min |
| tone (2000 clocks, logic in d_cosim) | 4 | 1407 s | 125 min |
| flow (stock OpenROAD flow, two threads, with memory B) | 1 | 802 s | 64 min |
| digitise (the digitiser in the model, with block runs) | 4 | 501 s | 40 min |
| dc (600 clocks), with 8 mismatch samples | 12 | 464 s | 45 min |
| cmp (five AIN levels) | 4 | 308 s | 26 min |
| ripple (80 us) | 4 | 229 s | 20 min |
| model (block figures and two Icarus records) | 4 | 189 s | 15 min |
| loop | 4 | 129 s | 10 min |
| settle (chain) | 4 | 74 s | 10 min |
| cmp_offset, 8 mismatch samples | 8 | 74 s | 6 min |
| idd | 1 | 53 s | 10 min |
| dcgen, with 8 mismatch samples | 12 | 40 s | 3 min |
| settle (int1 alone, `signoff/int1.toml`) | 4 | 19 s | 10 min |
| converter | 4 | 15 s | 3 min |
| rcout | 4 | 1 s | 5 min |
| rtl | 1 | 13 s | none |
| ota_gain | 4 | 4 s | 5 min |
| reset | 1 | 4 s | none |
| rcout | 4 | 1 s | 5 min |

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
- The logic's top also holds memory B, a ring of 1024 flip-flops that moves on every clock, so
  a write through cfg_data only replaces the bit fed back into it. cfg_target sends a frame to
  memory B or to the resonator and holds the other's enable high. STROBE comes from a divider
  that only reset clears, and cmp_first marks the first sample of each 65536-clock record.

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
| dcgen | circuits/dcgen.spice | VDDA VSS DCBIT VREFP VREFN VDC |
| cmp | circuits/cmp.spice | VDDA VSS IB3 VCM AIN VDC STROBE CMP (IB3 not yet in bias) |
| chain | circuits/chain.spice | VDDA VDDD VSS CLK IREF VREFP VREFN VCM BITIN CKL OUT |
| logic | rtl/resonator.sv, rtl/duntone_logic.sv | CKL RST cfg_data cfg_enable cfg_target CMP BIT DCBIT STROBE cmp_out cmp_first overload out_of_range; ports and frames in doc/logic.md |
| logic in d_cosim | rtl/resonator_cosim.sv with rtl/resonator_logic.spice, rtl/duntone_logic_cosim.sv with rtl/duntone_logic.spice | VDDD VSS CKL RST BIT for the chain benches, and every port |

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
| make build | the Verilator models for d_cosim (build/cosim, build/cosim_logic), the kit buffer with junction areas (build/kit) and int1's layout |
| make layout | int1's GDS (build/layout) and its netlist without wire loads for LVS (build/lvs) |
| make test | pytest: the integer model, the measurements and the design's nominal figures |
| make tone | the tone bench at one corner (CORNER=tt by default) and its plot |
| make signoff | signoff run on every configuration |
| make flow | the logic through the stock OpenROAD flow (build/flow), its figures and doc/flow.png |
| make rtl-check | the rtl and reset benches and their tests |
| make datasheet RUN="signoff run of <commit>" | the datasheet's characteristics, doc/tone.png, doc/model_spectrum.png and doc/corners.png from build/signoff |
| make recorded BENCH=b CORNER=c | a block bench kept out of CI (bsw_ron, offset_cds, v2_offset, clkgen, dac, bias, bswr_gate), from benches/recorded.toml |
| signoff sim benches/crossings.toml BENCH --corner C | a block bench at a crossing of the corners (ss_cold_typ, ff_hot_low, ff_cold_high, ss_hot_rclow, ff_cold_rchigh) |
