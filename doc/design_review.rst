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
     - dc and dc_level_mismatch, and one run of int1's offset with and without CDS. dc.err_pct is 0.04 to 0.26 % over the corners and at most 0.72 % over 8 seeds at tt (schematic, signoff run).
   * - R4
     - Mid-rail switches do not conduct at ss_cold (1.62 V, -40 C).
     - blocks int1_settling and dc at ss_cold
     - Switches at VREFN and below are plain NMOS, the others one bootstrapped NMOS cell (bsw).
       The OTAs take an NMOS pair at 0.9 V.
     - benches/bsw_ron.sp at ss_cold, recorded once, and int1_settling at ss_cold. At ss_cold the switch's on-resistance is 229 to 270 ohm, a ratio of 1.18, and int1_settling is 63.3 ns there (schematic).
   * - R5
     - The RC pole's only capacitor was the ADC's switched sampling capacitor.
     - costs tone margin
     - rcout has its own 10 pF. The second review's case 2 then lowered R to 6.6 kohm.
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
     - The timed run below. The condition is not met, see below.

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
       the 2 pF to VCM before each track and judge the samples that it holds.
     - tone.amp_err_pct and dc.err_pct on held samples.
   * - 3
     - Amplitudes up to 0.8 of full scale were accepted, which drive V2 to 0.26 to 1.54 V.
     - costs a distorted stimulus without a flag
     - The configuration refuses amplitudes above 0.54 of full scale, and the logic raises a
       range flag when x1 goes beyond it.
     - The integer model's configuration test and the rtl bench. The model's THD at 0.54 of full
       scale waits for the filter model and stands in the pending list.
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

Change after review
-------------------

Damping was moved from int2 to int1 when the capacitors were sized. With the damping in int2,
V1 swings 0.4 V x |z - 1 + k4| / k3 at the tone, and keeping it inside +-0.35 V with feedback
units of 16 x 100 fF needs about 90 pF of integrating capacitance in int1. With the damping
capacitor across int1 (20 units, returned to VCM in P1 and connected to V1 in P2), V1 swings
0.4 V x |z - 1| / k3, and 440 units give +-0.27 V in a recurrence of the capacitor equations
with an ideal bitstream. The cost is that int2's offset now reaches V2 times C_d / C_fb = 1.25,
because int2 has no CDS (V2 must hold in P2). The OTA's input pair is sized for it.

Recorded runs
-------------

Each of these was run once on the schematic and is not part of CI.

- CPU time of one chain run (R8). The 800-clock tone run at ss_cold, with the logic in d_cosim,
  took 1240 s on one thread in `signoff run signoff/duntone.toml`, with eight ngspice runs
  sharing the eight cores. At tt with three other runs on the machine it took 1339 s. Both are
  well over the six minutes that the plan's CI budget assumes, and the whole sign-off run took
  38 minutes here and 43 minutes in a clean CI run, against the 30-minute aim. The co-simulation costs about as much as the analog
  chain (doc/notes/chain-run-time.md).
- bsw on-resistance at ss_cold (R4), benches/bsw_ron.sp: 228.6, 238.6, 248.5, 258.3 and
  270.3 ohm at 0.5, 0.7, 0.9, 1.1 and 1.35 V, a ratio of 1.18 against the plan's 2. At tt the ratio
  is 1.11.
- int1's offset with and without CDS (R3), benches/offset_cds.sp at tt: with CDS, 5 mV added at
  the OTA's input moved V2 by 0.095 mV (40 us, with the OTA as sized before its last change) and
  by 0.10 mV (60 us, final OTA). Without CDS the figure is not measured: the variant of the bench
  that holds the CDS switch open and ties C_A's bottom plate to V1 leaves both such chains 170 to
  210 mV below VCM after 60 us, and its -33 mV for the same 5 mV is not trusted. It stands in the
  pending list.
