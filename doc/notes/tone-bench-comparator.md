# The comparator on OUT in the tone bench

The tone bench does not carry the comparator yet. We built the version below and ran it at tt,
and the clean-clone CI run of f417f0d then found two rows that had been met missed with it:
clock_feedthrough read 2.225 mV at ff_hot against 2 mV, with the comparator's switches of
bswc and bswj, whose A switch takes its boost charge from AIN when the island opens inside the
converter's hold, and agree_thd read -4.08 dB at tt against 3 dB, because the bitstream started a
clock later (below) and the held THD of a 1600-clock window follows the modulator noise that
falls in it. The tone, idd and agree benches were taken back to the resonator logic with
cfg_enable low, and the bias block to two outputs, until both are mended. The text below is the
built version, kept for that work.

The tone bench runs the whole logic (`rtl/duntone_logic.spice`), writes memory B with level 576
(VDC 0.95 V, so the comparator trips at AIN = 1.0 V, inside the tone) through the configuration
interface between clocks 9 and 1034, and puts the DC level generator and the comparator on OUT,
with IB3 from the bias block. DCBIT and STROBE reach the blocks through kit buffers. The post
script checks DCBIT and STROBE once a clock against the logic's cycle model, and each decision on
cmp_out against OUT at STROBE's rise and VDC at that instant, where OUT stands 10 mV or more from
the threshold (about 490 of the run's 497 decisions).

cfg_enable is held high from reset, so the loop loads its preset frame on its first step and the
bitstream starts one clock later than with cfg_enable low. Raising cfg_target a clock before
cfg_enable falls keeps the resonator's own enable high while memory B shifts.

## STROBE phase and the kick on OUT

After each decision the AIN island reconnects to OUT holding VCM + (AIN - VCM)/2, and draws half
of its distance from AIN, up to 45 fC, some 2 mV on OUT (`doc/notes/cmp.md`). Where that lands
depends on the STROBE phase written with memory B. Runs at tt, int1 extracted,
`signoff sim signoff/duntone.toml tone --corner tt` of this branch:

| STROBE after the converter's sample | island reconnects | clock_feedthrough_mv | thd_dbc | cmp_errors |
|---|---|---|---|---|
| comparator on VCM, not on OUT (control) | | 1.424 | -73.88 | (not judged) |
| 61.5 ns (phase 1) | in the hold, 321 ns after the sample | 3.516 | -73.90 | 0 of 492 |
| 311.5 ns (phase 2) | 71 ns into the next track | 1.528 | -74.00 | 0 of 491 |

With phase 1 the kick (-1.8 mV at OUT = 1.22 V, +1.0 mV at 0.78 V) falls inside the window in
which the bench measures clock feedthrough and takes clock_feedthrough past its 2 mV. With
phase 2 the comparator samples OUT while the converter holds and the island reconnects at the start
of the next track, with the converter's own reset of its capacitor. The kick is linear in AIN and
has 430 ns to decay before the next sample, so the held tone does not change (-74.00 against
-73.88 dBc), and the bench writes phase 2.

The THD at tt reads -74 dBc in all three runs against -79.97 dBc in the CI run of bd05442, whose
bitstream started one clock earlier. That move is the window's floor (`doc/notes/tone-distortion.md`):
the control run without the comparator on OUT reads the same.

The full logic, the comparator and the DC level generator make a tone run about 50 % longer
(31 minutes at tt against about 20 on this machine, with other runs sharing it).
