Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by hand calculation with
floating-point recurrences of its loop equations. A second review of the plan followed, also by
reading alone. The findings are below with the fix and the test or run that covers each. Every
result names the run that made it and says whether it comes from the model, the schematic or an
extracted layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With NTF = (1 - z^-1)^2 the modulator pulls the product tone 92 ppm fast, and the coherent
       SNDR of an ideal filter falls to about 31 dB.
     - blocks sndr
     - NTF = 1 - (2 - a1 a2) z^-1 + z^-2, whose zeros sit on the resonator's poles.
     - The integer model's frequency test (within 0.1 ppm of 163 fclk/65536) and its ideal-filter
       SNDR. Integer model: the product tone is 0.035 ppm from 163 fclk/65536, and the bitstream through the nominal biquad and RC pole gives 66.6 dB over 0 to 100 kHz. A brick-wall band of 0 to 100 kHz gives 44.7 dB, so the model's SNDR row depends on the biquad's attenuation above 20 kHz.
   * - R2
     - The published example through a quantiser of +-1 overloads and diverges by cycle 50.
     - blocks example rows
     - Quantiser levels of +-2 with the mux feeding -+2 a2, together with R1's NTF.
     - rtl bench, example_freq_err_ppm, example_amp_err_pct, example_phase_err_deg. RTL in Icarus: 15.83 ppm, 0.00075 % and 0.00002 degrees.
   * - R3
     - int1's offset reaches the DC level times 1 + G = 3.06, so 8 mismatch samples rarely all pass.
     - blocks dc_level_mismatch
     - Correlated double sampling in int1 during P1 and a written DC error budget.
     - dc and dc_level_mismatch, and one run of int1's offset with and without CDS. dc.err_pct is
       0.04 to 0.26 % over the corners and at most 0.72 % over 8 seeds at tt (schematic, signoff
       run). In benches/offset_cds.sp at tt, 5 mV at the OTA moves V2 by 0.0001 mV with CDS and by
       -24.4 mV without it (schematic, recorded run, see the third review).
   * - R4
     - Mid-rail switches do not conduct at ss_cold (1.62 V, -40 C).
     - blocks int1_settling and dc at ss_cold
     - Switches at VREFN and below are plain NMOS, the others one bootstrapped NMOS cell (bsw).
       The OTAs take an NMOS pair at 0.9 V.
     - benches/bsw_ron.sp at ss_cold, recorded once, and int1_settling at ss_cold. At ss_cold the switch's on-resistance is 229 to 270 ohm, a ratio of 1.18, and int1_settling is 63.3 ns there (schematic).
   * - R5
     - The RC pole's only capacitor was the ADC's switched sampling capacitor.
     - costs tone margin
     - rcout has its own 10 pF. The second review's case 2 then lowered R to 6.6 kohm, and C4
       made rcout a two-stage ladder (3.2 kohm into 30 pF, 1.8 kohm into 20 pF).
     - tone_amplitude, judged on the samples that the ADC holds.
   * - R6
     - An overloaded modulator never recovers.
     - costs robustness
     - Saturating states, an overload flag cleared by reloading x1(0) and x2(0), and a
       configuration that refuses large amplitudes.
     - The rtl bench's overload case at 0.95 of full scale and the integer model's overload test.
   * - R7
     - G = 2.0 built at A = 0.5 gives 0.776 Vpp, which the amplitude row could not see.
     - cosmetic
     - G = 33/16 exactly. The prediction uses the design's nominal G and filter gains.
     - tone.amp_err_pct, with tone.amp_vpp printed beside it.
   * - R8
     - CI keeps its 30-minute aim only if an 800-clock ss_cold chain run takes about six minutes.
     - condition
     - Time that run first and save only the nodes each bench needs.
     - The timed runs below. After R11's fix a tone run takes 8.5 minutes of one core here.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - int1's feedback units sampled V2 in P1 and delivered in P2. With int1's summing node held at
       VCM + Vos by its CDS in P1, that branch adds, int2's branch adds too, and the loop is
       positive (a pole near z = 1.016).
     - blocks every row
     - The feedback units are returned to VCM in P1 and connected between the held V2 and the
       summing node in P2. The branch inverts and stays stray-insensitive, and no delay-free
       loop runs through both OTAs.
     - tone and dc at every corner (a positive loop rails V2 within a few hundred clocks).
   * - 2
     - A sampling capacitor that is never reset hides an 11% amplitude loss through R = 66 kohm.
     - blocks tone and dc in use
     - R = 6.6 kohm with the 10 pF, so a 500 ns track lasts six time constants. The benches reset
       the 2 pF to VCM before each track and judge the samples that it holds. The ladder of C4
       later gave up the six time constants (1.96 at ss_hot, pending) to bring the 4 MHz at OUT
       under 2 mV.
     - tone.amp_err_pct and dc.err_pct on held samples.
   * - 3
     - Amplitudes up to 0.8 of full scale were accepted, which drive V2 to 0.26 to 1.54 V.
     - costs a distorted stimulus without a flag
     - The configuration refuses amplitudes above 0.54 of full scale, and the logic raises a
       range flag when x1 goes beyond 0.56, where int2's amplifier still holds 70 dB at its worst
       corner. At 0.54 the modulator's noise takes x1 to 0.541, so the flag stays low there.
     - The integer model's configuration test and the rtl bench (0.54 raises no flag, 0.58 the
       range flag alone). The model bench prints the THD at 0.54 (thd_range_dbc, -82.5 dBc).
   * - 4
     - New starting values had no defined moment at which they are loaded.
     - costs a wrong amplitude after reconfiguration
     - Reset sets the product values. While enable is low, shifting leaves the working registers
       alone. Enable's rise copies the settings, loads x1(0) and x2(0) and clears the modulator.
     - The rtl bench's enable sequence.
   * - 5
     - Phase margin was measured in P2 only, while int1's OTA sits in unity feedback with more
       load in P1.
     - blocks ota1_phase_margin in half of every clock
     - The loop bench measures both OTAs in both phases and prints the lower margin of each.
     - loop.ota1_pm_deg and loop.ota2_pm_deg.

Third review
------------

The chain as built was read and probed (C1 to C4), and the second revision of the plan was
reviewed by hand calculation (R9 to R13).

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - d_cosim cannot roll back a rejected step ("XSPICE time is behind vtime", 285 times in the
       800-clock tone run at tt with trtol 1), so a lost or doubled bit could pass inside the 2 %
       amplitude row.
     - blocks trust in every chain row
     - The tone bench reads BIT after the kit buffer 40 ns into each P1 that follows the reset
       release at 1.1885 us. The k-th read is compared with bit k of the integer model at the
       product setting, over the first 800 bits. With trtol restored (R11) the warning is gone.
     - tone_bit_errors (tone.bit_errors, max 0 at every corner), tests/test_chain.py and
       tests/test_tone_post.py. 0 errors in 800 bits at tt on the schematic with trtol 1, and at
       every corner with int1 extracted. A shift of one bit gives 465.
   * - C2
     - The V2 offset note read 5.6 mV at density 1/2 from the offset_cds bench, more than the
       4.1 mV of the 1 % DC row, while dc.err_pct read 0.26 % at worst.
     - cosmetic
     - The figure came from the bench, which fed one 10 uA reference to four chains, so every OTA
       ran on a quarter of its bias. The note is corrected from a single-chain run settled for
       600 clocks.
     - benches/v2_offset.sp (recorded, 10 repeated). Schematic at tt: V2 0.19 mV below VCM on
       average and 0.12 mV late in P2, OUT 0.18 mV, held sample 0.71 mV.
   * - C3
     - The integrators start railed and nothing said when the tone is valid.
     - costs test time
     - The tone bench prints start_us, from reset release until every later held sample lies
       within 1 % of the fitted span. A run whose held samples leave that band inside the fit
       window prints no start_us and logs why, and fit_residual_mv gives the largest departure.
       A reset of the integrators to VCM is not built.
     - tone.start_us and tone.fit_residual_mv (no rows), tests/test_chain.py and
       tests/test_tone_post.py. Schematic at tt: 52.7 us.
   * - C4
     - V2 jumps 158 mV (median) to 299 mV at each P2, and OUT carries the 4 MHz remainder while
       the converter holds.
     - costs a converter with its own clock its SNDR
     - The tone bench prints clock_feedthrough_mv (worst) and clock_feedthrough_median_mv: the
       peak to peak of OUT in each hold window, less 20 ns at each end, after a straight line is
       taken out, over the last 400 clocks. V2's own steps at the tone's steepest leave 3.2 mV
       through the old pole even without the jump, so rcout became a two-stage ladder (3.2 kohm
       and 30 pF, 1.8 kohm and 20 pF, doc/notes/clock-feedthrough-out.md).
     - The clock_feedthrough row (at most 2 mV at every corner) and the tests. int1 extracted,
       CI run of 3b8b101: 1.09 to 1.87 mV worst (ff_hot), 0.86 to 1.50 mV median.
   * - int1 CDS run
     - In offset_cds the chains with CDS disabled sat 170 to 210 mV below VCM after 60 us.
     - blocks R3's covered-by
     - There were two bench faults. The disabled chains left S without a DC path, so int1 stopped
       integrating, and all chains shared one 10 uA reference. The mended bench has three chains,
       each with its own reference, all keeping CDS. The no-CDS chain gets its 5 mV only in P2.
     - benches/offset_cds.sp (recorded). Schematic at tt, 80 us: 5 mV moves V2 by 0.0001 mV with
       CDS and by -24.4 mV without it. The offset-free chain reads 0.11 mV below VCM.
   * - R9
     - A unity-feedback gain sweep drags the OTA's input pair with its output, so the model
       would see a gain collapse over the lowest 0.2 to 0.4 V of V2's swing that the circuit
       does not have.
     - blocks thd and model agreement
     - The output is swept in an inverting loop of two equal res_high_po resistors with INP at
       VCM, and the gain is taken as the change of output over the differential input.
     - benches/ota_gain.sp, which the int2_output_range row runs at every corner, int1's ota over
       V1's range and int2's ota2 over V2's. The model bench takes its gain table the same way
       (benches/model_gain.sp).
   * - R10
     - C_A's bottom plate Y floats in P1, so coupling from Y to DL, F or a clock acts as extra
       C_dac, C_fb or offset.
     - blocks dc on the extracted int1
     - DL and F leave the array under grounded dummies, with a grounded line beside DL and a
       grounded ring around the centre block. No clock runs near Y or S.
     - scripts/coupling.py on signoff's extracted netlist: Y to DL 0.305 fF, Y to F 0.022 fF, Y to
       P2E 0.048 fF, S to P1E 0.051 fF, every other pair 0 (all under 1 fF). A first cut with
       2 um gaps gave Y to DL 5.4 fF (doc/notes/int1-y-coupling.md). Every chain bench runs the
       extracted int1.
   * - R11
     - 25 chain runs of 11 to 22 core-minutes each cannot fit the CI aim.
     - blocks the CI budget
     - ngspice lowers trtol to 1 for the whole circuit when any XSPICE instance is present.
       xtrtol restores it, and every chain bench runs at trtol 15. The ripple bench runs
       bench-fed for 80 us. The loop and settle benches take a coarser maximum step.
     - The before and after runs in doc/notes/chain-run-time.md. A clean-clone .ci/run of
       3b8b101 took 24.8 minutes and 141 core-minutes on eight cores with the extracted int1, the
       agree bench, the model and the flow (README, sign-off cost), about 395 core-minutes on a
       machine 2.8 times slower (pending: ci_budget).
   * - R12
     - Stripping the wire loads from ota and bsw for int1's LVS would strip them from int2 and
       the DAC too.
     - breaks a rule
     - scripts/load_free.py writes build/lvs/int1.spice from circuits/int1.spice, ota.spice and
       bswr.spice without their Cw* capacitors. The files in circuits/ keep them.
     - LVS of int1 in signoff/int1.toml and tests/test_load_free.py.
   * - R13
     - With CORNERS = slow fast the stock flow stops at floorplan, because the platform defines
       only the typical Liberty.
     - blocks the flow rows
     - scripts/flow.sh sets CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES from the
       kit's ss_100C_1v60 and ff_n40C_1v95 libraries, and a 5% derate in the SDC.
     - The flow bench (benches/flow.py), which reads each corner's worst setup and hold paths
       from a report that flow/corners.tcl writes in the flow's final stage, and the rows
       flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast.

Fourth review
-------------

The stimulus as built was probed on transistors for the purity that its model claims, and the
third review's open items were closed (C5, R14 to R16, C6).

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - The THD and SNDR rows rest on a model that read -84 dBc of THD, while the extracted chain
       held -62.5 dBc at tt, -60.3 at ss_hot and -39.9 at ss_cold (R14). HD2 led.
     - blocks trust in the THD and SNDR rows
     - The tone bench runs 2000 clocks and fits DC, the tone and harmonics 2 to 5 to the held
       samples of the last 1600. The sources were hunted one change at a time
       (doc/notes/tone-distortion.md). ota2 got a class-AB sink and int1 12.5 uA instead of
       10 uA. The filter model drives the ladder with V2's jump at each P2, taken from block runs
       of ota2 (doc/notes/model-thd-against-transistors.md).
     - tone_thd (at most -60 dBc at every corner), the stretch rows tone_thd_stretch and
       tone_v2_thd_stretch, and agree_thd (the model's held THD within 3 dB of the chain's at
       tt), with tests/test_measure.py, tests/test_tone_post.py and tests/test_agree.py.
       Clean-clone CI run of bd05442, int1 extracted: held THD -79.97 (tt), -72.92 (ss_cold),
       -78.51 (ss_hot) and -73.24 dBc (ff_hot). Agree bench at tt: 2.45 dB (chain -79.97, model
       -77.52 dBc). These figures lie at the floor that the modulator's noise sets on a
       400-sample fit, about -74.5 dBc, so V2's stretch aim stays unjudged.
   * - R14
     - The bench converter's kit transmission gates barely conduct near VCM at ss_cold, so an
       ideal sine through rcout left held samples 16.2 mV off the fit there.
     - blocks every ss_cold tone figure
     - Bootstrapped track and reset switches in benches/adc_load.spice, their boost divided to
       about 0.7 VDDA to keep the gate oxide under 1.98 V, and 1 um wide so that the pedestal
       they leave on the 2 pF stays out of the DC level row (doc/notes/converter-switches.md).
       The README, the datasheet and the start-time note no longer blame V2's range.
     - converter_fit_residual (at most 0.5 mV at every corner) on the converter bench, and
       tests/test_converter_post.py. CI run of bd05442, schematic: 0.006 to 0.017 mV, THD -88.8
       to -99.8 dBc and a pedestal of -0.34 to -0.52 mV. The chain at ss_cold now gives a start
       time of 51.7 us and 1.03 mV of fit residual.
   * - R15
     - configure() accepted tones that take V1 or V2 past their amplifier's 70 dB range, or xsy's
       boosted gate more than 1.98 V over a low V1, and some that saturate x2 or raise the range
       flag.
     - blocks configure_limits
     - configure() refuses those settings. scripts/amplitude_limits.py writes the largest
       amplitude against frequency into doc/logic.md.
     - tests/test_resonator.py and tests/test_amplitude_limits.py, which sweep the frequency. The
       oxide bound refuses the product tone itself, because the boosted gate reaches 2.64 V at ff,
       1.98 V and -40 C (benches/bswr_gate.sp, recorded). That stays open as int1_switch_oxide.
   * - R16
     - RST released near a CKL edge could leave a lasting amplitude error with no flag.
     - blocks a trusted stimulus
     - RST is asserted asynchronously and released through two flip-flops clocked by CKL.
     - The reset bench (benches/reset.py), which releases RST at 15 offsets across a CKL edge
       and compares each bitstream with the integer model: 0 mismatches (RTL in Icarus). The
       flow rows hold with the released reset's recovery and removal checks, and the
       logic_ntf_sign fault is still caught.
   * - C6
     - int1.toml's settle deck placed bias, clkgen, dac, int2 and rcout, which have no layout, so
       signoff held int1_settling open.
     - blocks int1's sign-off
     - benches/int1_settle.sp holds int1 alone, with clkgen's edges through 200 ohm, IB1 from a
       current source, DL through the DAC's switch resistance, V2 through ota2's output
       resistance and V1 loaded by int2's input.
     - int1_settling in signoff/int1.toml, which ends SIGNOFF PASS. Extracted int1 with IB1 at
       12.5 uA: 56.9 (tt) to 80.3 ns (ss_hot) against 110 ns (CI run of bd05442).

Fifth review
------------

The plan of the DC level generator, the comparator and the digitiser was reviewed before they were
built (R17 to R21). The blocks exist on the schematic and the whole digitiser runs in the model
(digitise bench). The tone bench does not carry the comparator yet, so R20 is covered in the
model only.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A complementary preamplifier has no working common mode at ss, 1.62 V and -40 C.
     - blocks the comparator
     - circuits/cmp.spice samples AIN and VDC on capacitor islands through bswr switches and
       lifts their bottom plates into the common mode of one NMOS pair, which drives a
       StrongARM latch and a NOR latch (doc/notes/cmp.md).
     - cmp_decisions, cmp_decision_time and cmp_hysteresis on the cmp bench at every corner,
       with AIN at 0.5 to 1.3 V, and cmp_offset_mismatch over 8 samples at tt
       (tests/test_cmp_post.py). Schematic: 0 wrong decisions, 28.7 to 45.6 ns, offset 1.06 to
       3.37 mV in magnitude.
   * - R18
     - The ladder settles and filters more slowly than the plan said.
     - blocks the dcgen rows
     - Patterns of 256 runs of ones for every level from k = 256 to 768, placed by a search for
       the least ripple through the ideal ladder (python/duntone/patterns.py), so the switch
       edges give every level the same offset; two stages of 2 Mohm and 10 pF, a wait from the
       slow time constant.
     - dcgen_level, dcgen_level_mismatch, dcgen_level_spread, dcgen_ripple and dcgen_ref_current
       on the dcgen bench at every corner (tests/test_dcgen_post.py, tests/test_patterns.py,
       tests/test_ladder.py) and the fault dcgen_switch_widths. Schematic: ripple 0.18 to
       0.393 mV, level spread 0.001 to 0.016 mV.
   * - R19
     - The levels do not cover the tone.
     - blocks the digitiser
     - AIN's deviation from VCM is sampled at half gain by two equal islands, one on AIN and one
       on VCM, so k = 256 to 768 cover AIN from 0.5 to 1.3 V.
     - The cmp bench, whose trip points at AIN 0.5 to 1.3 V follow VCM + 2 (VDC - VCM), and
       tests/test_digitise.py, which digitises a known tone through the same thresholds.
       digitise_amplitude on the digitise bench, whose levels k = 248 to 776 reach 12 mV past
       both references (doc/notes/digitiser.md).
   * - R20
     - A digitiser record per level cannot run on transistors.
     - blocks CI
     - The whole digitiser is to run in the model, and about 100 decisions at one level inside
       the long tone run.
     - model/dcgen.sv, model/cmp.sv and model/digitiser.sv run the whole digitiser on the
       product tone at every corner, with block figures simulated by the digitise bench
       (tests/test_digitiser_model.py, tests/test_digitise_bench.py). digitise_amplitude is met;
       digitise_thd is not, set by the comparator's trip bow and the floor of a 1024-sample
       window (doc/notes/digitiser.md, signoff/pending). The decisions at one level inside the
       tone run were built and run at tt but taken back (doc/notes/tone-bench-comparator.md).
   * - R21
     - A decision-dependent kick lands in the converter's sample.
     - blocks the purity budget
     - STROBE at a programmable phase of CKL, a few ns after the converter's sample, and an AIN
       island that tracks without a reset.
     - The rtl bench checks STROBE's phase and the capture, and the flow reports STROBE's delay
       from CKL. cmp_ain_kick (at most 0.05 mV at the next converter sample) and cmp_vdc_kick on
       the cmp bench: 0.0098 to 0.0401 mV and 0.0019 to 0.0068 mV on the schematic. With the
       comparator on OUT in a tone run the reconnecting island kicks OUT by up to 2 mV, which
       STROBE phase 2 moves into the next track (doc/notes/tone-bench-comparator.md).
   * - R22
     - Documents promised the tone through any memory B write and oxide within 1.98 V for
       accepted tones, omitted the converter's phase, and called the digitiser unbuilt.
     - misleads users
     - The documents were corrected.
     - No bench.

Change after review
-------------------

Damping was moved from int2 to int1 when the capacitors were sized. With the damping in int2,
V1 swings 0.4 V x \|z - 1 + k4\| / k3 at the tone, and keeping it inside +-0.35 V with feedback
units of 16 x 100 fF needs about 90 pF of integrating capacitance in int1. With the damping
capacitor across int1 (20 units, returned to VCM in P1 and connected to V1 in P2), V1 swings
0.4 V x \|z - 1\| / k3, and 440 units give +-0.27 V in a recurrence of the capacitor equations
with an ideal bitstream. The cost is that int2's offset now reaches V2 times C_d / C_fb = 1.25,
because int2 has no CDS (V2 must hold in P2). int2 therefore has its own amplifier, ota2, with
four times the input and mirror area of int1's (doc/notes/int2-offset-dc-level.md).

Recorded runs
-------------

Each of these was run once on the schematic and is not part of CI.

- CPU time of one chain run (R8, R11). The 800-clock tone run at ss_cold, with the logic in
  d_cosim, took 1240 s on one thread in the first sign-off run, and the whole run 38 minutes
  here. ngspice had lowered trtol to 1 because of the logic's XSPICE instances. With trtol 15
  for every chain bench (doc/notes/chain-run-time.md), one `signoff run signoff/duntone.toml`
  on the schematic, with eight runs sharing the eight cores and other work on the machine, took
  501 to 524 s a tone run, 432 to 453 s a dc run, 298 to 385 s a mismatch sample, 131 to 146 s
  a ripple run, 75 to 83 s a loop run and 51 to 69 s a settle run, and 18.6 minutes and 103
  core-minutes in all.
- bsw on-resistance at ss_cold (R4), benches/bsw_ron.sp: 228.6, 238.6, 248.5, 258.3 and
  270.3 ohm at 0.5, 0.7, 0.9, 1.1 and 1.35 V, a ratio of 1.18 against the plan's 2. At tt the ratio
  is 1.11.
- int1's offset with and without CDS (R3), benches/offset_cds.sp at tt, 80 us, three chains
  with their own references: 5 mV at the OTA moves V2 by 0.0001 mV with CDS and by -24.4 mV
  without it. An earlier form of the bench, with the CDS switch held open and one reference for
  four chains, left those chains 170 to 210 mV below VCM (doc/notes/offset-cds-bench.md).

Crossings
---------

Each block's shortest bench was run once on the schematic at the crossings of the
specification's ranges, outside CI, with ``signoff sim benches/crossings.toml BENCH --corner
CORNER``. The corners are ss_cold_typ (ss, 1.62 V, -40 C, typical passives), ff_hot_low (ff,
1.62 V, 125 C, low passives), ff_cold_high (ff, 1.98 V, -40 C, low passives), ss_hot_rclow (ss,
1.62 V, 125 C, low passives) and ff_cold_rchigh (ff, 1.98 V, -40 C, high passives). Low passives
with slow transistors put the OTA's nulling resistor furthest below the second stage's 1/gm,
which is worst where gm is lowest (1.62 V, 125 C). High passives with fast transistors put the
nulling zero lowest under the largest loads, which is worst where gm is highest (1.98 V, -40 C).
The dc bench was run once at ff_hot_low, the corner of the highest dc error, the highest switch
resistance among the fast points and the lowest OTA gain.

Two blocks missed their budget. Both misses also appear at the locked ss_cold and ss_hot corners,
so they predate the crossings. Every specification row still holds at every crossing.

- rcout keeps 4.6 to 5.0 time constants in a 500 ns track at high passives against six. The
  held error is about 0.17 % of the swing, so dc_level and the tone rows still pass. A 5.0 kohm
  resistor gives six at ss_hot, but raises the 4 MHz feedthrough at OUT, which is itself open
  (doc/notes/rcout-track-time-constants.md). Kept as the row rcout_track_time_constants of
  signoff/duntone.toml, and listed as pending.
- int2's OTA holds 70 dB only up to 1.23 to 1.31 V at 1.62 V, against V2's peak of 1.33 V at 0.54
  of full scale. A second stage of 336/0.5 with a 48/0.5 mirror reaches 1.36 V and costs ota1 up
  to 3.4 degrees of margin (doc/notes/ota-output-range-v2.md). Kept as the row int2_output_range.
  int2 now has its own amplifier, ota2, whose longer pair and mirror hold 70 dB up to 1.377 V
  at ss_hot_rclow and 1.378 V at ss_hot (1.377 to 1.810 V over the corners and crossings), so the
  row is met without touching int1's drawn OTA.

.. list-table::
   :header-rows: 1
   :widths: 9 9 13 30 22 8

   * - Block
     - Bench
     - Crossing
     - Figures (schematic)
     - Budget
     - Result
   * - bias
     - bias
     - ss_cold_typ
     - IB1/IREF = IB2/IREF = 0.974
     - 0.95 to 1.05
     - met
   * - clkgen
     - clkgen
     - ss_cold_typ
     - non-overlap 5.05 to 5.06 ns, early lead 3.38 ns
     - 2 to 6 ns, early phases lead
     - met
   * - bsw
     - bsw_ron
     - ss_cold_typ
     - 232 to 277 ohm, ratio 1.19
     - ratio at most 2
     - met
   * - bsw_small
     - bsw_ron
     - ss_cold_typ
     - 1079 to 1359 ohm, ratio 1.26
     - ratio at most 2
     - met
   * - dac
     - dac
     - ss_cold_typ
     - 18.2 ns, 0.4 uV at the phase end
     - 0.01 % within 40 ns
     - met
   * - ota
     - ota_gain
     - ss_cold_typ
     - 73.3 dB at 0.9 V
     - at least 70 dB
     - met
   * - ota
     - loop
     - ss_cold_typ
     - ota1 75.0 deg, ota2 115.8 deg
     - at least 55 deg
     - met
   * - int1
     - settle
     - ss_cold_typ
     - 61.1 ns
     - at most 110 ns
     - met
   * - int2
     - ota_gain
     - ss_cold_typ
     - ota2: 70 dB up to 1.397 V (ota: 1.30 V)
     - 70 dB up to V2's peak of 1.33 V
     - met
   * - rcout
     - rcout
     - ss_cold_typ
     - tau 77.3 ns, 6.47 time constants
     - six time constants in 500 ns
     - met
   * - bias
     - bias
     - ff_hot_low
     - IB1/IREF = IB2/IREF = 1.006
     - 0.95 to 1.05
     - met
   * - clkgen
     - clkgen
     - ff_hot_low
     - non-overlap 3.88 ns, early lead 2.58 ns
     - 2 to 6 ns, early phases lead
     - met
   * - bsw
     - bsw_ron
     - ff_hot_low
     - 289 to 331 ohm, ratio 1.14
     - ratio at most 2
     - met
   * - bsw_small
     - bsw_ron
     - ff_hot_low
     - 1328 to 1642 ohm, ratio 1.24
     - ratio at most 2
     - met
   * - dac
     - dac
     - ff_hot_low
     - 16.9 ns, 4.3 uV at the phase end
     - 0.01 % within 40 ns
     - met
   * - ota
     - ota_gain
     - ff_hot_low
     - 72.5 dB at 0.9 V
     - at least 70 dB
     - met
   * - ota
     - loop
     - ff_hot_low
     - ota1 63.3 deg, ota2 99.2 deg
     - at least 55 deg
     - met
   * - int1
     - settle
     - ff_hot_low
     - 75.0 ns
     - at most 110 ns
     - met
   * - int2
     - ota_gain
     - ff_hot_low
     - ota2: 70 dB up to 1.384 V (ota: 1.23 V)
     - 70 dB up to V2's peak of 1.33 V
     - met
   * - rcout
     - rcout
     - ff_hot_low
     - tau 63.7 ns, 7.85 time constants
     - six time constants in 500 ns
     - met
   * - chain
     - dc
     - ff_hot_low
     - 0.396 %
     - at most 1 % (dc_level)
     - met
   * - bias
     - bias
     - ff_cold_high
     - IB1/IREF = IB2/IREF = 1.009
     - 0.95 to 1.05
     - met
   * - clkgen
     - clkgen
     - ff_cold_high
     - non-overlap 2.25 to 2.29 ns, early lead 1.54 ns
     - 2 to 6 ns, early phases lead
     - met
   * - bsw
     - bsw_ron
     - ff_cold_high
     - 139 to 153 ohm, ratio 1.10
     - ratio at most 2
     - met
   * - bsw_small
     - bsw_ron
     - ff_cold_high
     - 626 to 691 ohm, ratio 1.10
     - ratio at most 2
     - met
   * - dac
     - dac
     - ff_cold_high
     - 10.1 ns, 0.2 uV at the phase end
     - 0.01 % within 40 ns
     - met
   * - ota
     - ota_gain
     - ff_cold_high
     - 77.2 dB at 0.9 V
     - at least 70 dB
     - met
   * - ota
     - loop
     - ff_cold_high
     - ota1 71.1 deg, ota2 108.9 deg
     - at least 55 deg
     - met
   * - int1
     - settle
     - ff_cold_high
     - 47.3 ns
     - at most 110 ns
     - met
   * - int2
     - ota_gain
     - ff_cold_high
     - ota2: 70 dB up to 1.809 V (ota: 1.75 V)
     - 70 dB up to V2's peak of 1.33 V
     - met
   * - rcout
     - rcout
     - ff_cold_high
     - tau 58.7 ns, 8.52 time constants
     - six time constants in 500 ns
     - met
   * - bias
     - bias
     - ss_hot_rclow
     - IB1/IREF = IB2/IREF = 1.003
     - 0.95 to 1.05
     - met
   * - clkgen
     - clkgen
     - ss_hot_rclow
     - non-overlap 5.39 to 5.41 ns, early lead 3.80 ns
     - 2 to 6 ns, early phases lead
     - met
   * - bsw
     - bsw_ron
     - ss_hot_rclow
     - 360 to 424 ohm, ratio 1.18
     - ratio at most 2
     - met
   * - bsw_small
     - bsw_ron
     - ss_hot_rclow
     - 1799 to 2239 ohm, ratio 1.24
     - ratio at most 2
     - met
   * - dac
     - dac
     - ss_hot_rclow
     - 19.8 ns, 0.9 uV at the phase end
     - 0.01 % within 40 ns
     - met
   * - ota
     - ota_gain
     - ss_hot_rclow
     - 73.0 dB at 0.9 V
     - at least 70 dB
     - met
   * - ota
     - loop
     - ss_hot_rclow
     - ota1 62.3 deg, ota2 98.7 deg
     - at least 55 deg
     - met
   * - int1
     - settle
     - ss_hot_rclow
     - 82.5 ns
     - at most 110 ns
     - met
   * - int2
     - ota_gain
     - ss_hot_rclow
     - ota2: 70 dB up to 1.377 V (ota: 1.25 V)
     - 70 dB up to V2's peak of 1.33 V
     - met
   * - rcout
     - rcout
     - ss_hot_rclow
     - tau 62.3 ns, 8.02 time constants
     - six time constants in 500 ns
     - met
   * - bias
     - bias
     - ff_cold_rchigh
     - IB1/IREF = IB2/IREF = 1.009
     - 0.95 to 1.05
     - met
   * - clkgen
     - clkgen
     - ff_cold_rchigh
     - non-overlap 2.26 to 2.28 ns, early lead 1.54 ns
     - 2 to 6 ns, early phases lead
     - met
   * - bsw
     - bsw_ron
     - ff_cold_rchigh
     - 138 to 150 ohm, ratio 1.09
     - ratio at most 2
     - met
   * - bsw_small
     - bsw_ron
     - ff_cold_rchigh
     - 608 to 660 ohm, ratio 1.08
     - ratio at most 2
     - met
   * - dac
     - dac
     - ff_cold_rchigh
     - 15.2 ns, 0.3 uV at the phase end
     - 0.01 % within 40 ns
     - met
   * - ota
     - ota_gain
     - ff_cold_rchigh
     - 77.4 dB at 0.9 V
     - at least 70 dB
     - met
   * - ota
     - loop
     - ff_cold_rchigh
     - ota1 83.5 deg, ota2 123.4 deg
     - at least 55 deg
     - met
   * - int1
     - settle
     - ff_cold_rchigh
     - 65.8 ns
     - at most 110 ns
     - met
   * - int2
     - ota_gain
     - ff_cold_rchigh
     - ota2: 70 dB up to 1.810 V (ota: 1.76 V)
     - 70 dB up to V2's peak of 1.33 V
     - met
   * - rcout
     - rcout
     - ff_cold_rchigh
     - tau 102.2 ns, 4.89 time constants
     - six time constants in 500 ns
     - **missed**
