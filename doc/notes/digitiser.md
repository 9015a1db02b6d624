# Digitiser in the model

The digitiser runs in the real-number model on the product tone. The filter model gives OUT at
the converter's sampling instants over one period of the tone, and the model's DC level
generator and comparator (`model/dcgen.sv`, `model/cmp.sv`) take that period through the test
program's procedure, level by level, with every block figure simulated at the same corner. The
digitise bench prints the result against the model's own OUT, and its rows are
digitise_amplitude and digitise_thd.

## Procedure

For each level k of the set, in rising order, the test program does the following:

- It writes pattern k (`python/duntone/patterns.py`) into memory B. The write takes 1026 clocks,
  the STROBE phase and the pattern, and DCBIT keeps sending the last pattern meanwhile.
- It waits for the ladder, from the step between the last level's ideal VDC and this one's. Reset
  leaves k = 512 in memory B, so the first level's step starts there.
- It takes one decision a STROBE over a window of 1024 samples from the record's first sample.

Each sample's value is its count of levels below it, read at the middle of the step that holds
it, and the amplitude, DC and harmonics 2 to 5 are fitted at their known frequencies to the
window (`python/duntone/digitise.py`). The model's reference is the same fit to the model's OUT
over the same 1024 samples.

The wait is

    t = tau_slow ln( tau_slow / (tau_slow - tau_fast) |dV| / e )

rounded up to whole STROBE periods, with e an eighth of a level step at VDC (0.098 mV) and the
ladder's two modes at the corner. A step leaves tau_slow / (tau_slow - tau_fast) of itself in the
slow mode, 1.171 for equal stages. This is the shortest wait that a test program tuned to the
corner could use. In production the window starts at the next record marker, which only adds
settling, so the model's VDC carries more of the last step than the product will.

Because the tone repeats every 65536 clocks, the model applies every level to the same recorded
period. The comparator decides at every STROBE, during the write and the wait too, on AIN of
that instant of the period, so its state entering the window is that of the tone.

### Level set

512 consecutive levels at 1.56 mV AIN-referred cover 0.8 V exactly, but the tone reaches the
references (0.5005 to 1.3004 V over the recorded period at tt), and the comparator's offset
(5 mV by its budget) and trip errors (up to 3.7 mV) move every threshold. A set
from k = 256 would leave samples outside the levels, which `digitise.values` refuses. We use
`digitise.covering(0.5, 1.3, 12 mV)`, the consecutive levels whose thresholds reach 12 mV past
both references: k = 248 to 776, 529 levels, thresholds from 0.4875 to 1.3125 V. The levels
below 256 and above 768 lie outside the range that the dcgen rows cover. Their patterns and
ladder are the same, and the model treats them alike.

## Model equations

### dcgen
SW is VREFP while DCBIT is high and VREFN while it is low, and the ladder obeys

    dMID/dt = (SW - MID) / tau1 - (MID - VDC) / tau21
    dVDC/dt = (MID - VDC) / tau2

with tau1 = R1 C1, tau2 = R2 C2 and tau21 = R2 C1. Between edges SW holds, so the model brings
MID and VDC forward by the exact matrix exponential of the interval at each edge of DCBIT and at
each STROBE. DCBIT changes with CKL 150 ns into the clock, and STROBE rises 67 ns into it, 3.5 ns
after the converter's sample.

Each edge of SW, rising or falling, adds a fixed step d to MID, the charge that an edge leaves
on C1. At DC that charge flows back through R1, so a pattern's level moves by

    dV = d tau1 f_edges

where f_edges is the pattern's edges a second. For the evenly spread patterns the edges follow
min(k, 1024 - k), a tent in k that peaks at mid scale. The bench fits d by least squares to the
dcgen bench's level errors at k = 256, 512 and 768.

The time constants come from an AC run of the dcgen cell (DCBIT low, the source on VREFN behind
the bench's 100 ohm, 100 fF on VDC). From 10 Hz to 1 MHz the bench fits

    source / VDC = 1 + (tau1 + R1 C2 + tau2) s + tau1 tau2 s^2,    MID / VDC = 1 + tau2 s

each relative to the response at every frequency. The two-stage form holds the res_high_po
ladder within 0.03 to 0.06 % over that band.

### cmp
At each rising edge of STROBE the comparator decides

    CMP = AIN + n > VCM + (VDC - VCM) / 0.5 + e_trip(AIN) - h/2 (CMP high) or + h/2 (CMP low)

where e_trip is the trip point less the ideal threshold, interpolated linearly in AIN between the
five levels of the comparator bench and held beyond them, h is the hysteresis and n a normal
sample of the AIN-referred noise from a seeded generator. VDC is taken at the STROBE instant. The
bench reports the hysteresis's size only, so the model takes its sign as a latch that favours
its last decision.

| parameter | source |
|---|---|
| e_trip at 0.5, 0.7, 0.9, 1.1, 1.3 V | the comparator bench's trip search at each level, read at the 13th sample as the cmp bench reads it |
| h | the cmp bench's hysteresis figure at 0.9 V, whole test pattern |
| rms of n | sqrt(n_AC^2 + n_BD^2) from the `.noise` runs of the islands at 0.9 V, an estimate for a sampled circuit |

## Bench

The digitise bench (`benches/digitise.py`) runs, at its corner:

- the filter model's three block decks and its product tone over 4096 + 65536 clocks, through
  the functions of the model bench;
- `benches/dcgen.sp` as it stands, for the level errors;
- `benches/digitise_blocks.sp`, which holds the dcgen cell's AC run and the comparator bench's
  deck (`benches/cmp_bench.spice`) trimmed to the trip search at 0.5, 0.7, 1.1 and 1.3 V (13.75 us
  each), the whole test pattern at 0.9 V and the two `.noise` runs;
- the digitiser in Icarus with five dcgen and cmp pairs on the same DCBIT, STROBE and AIN, each
  with its own parameter file.

The pairs differ as follows, and each is a whole pass over the same levels:

| pass | left out |
|---|---|
| full | nothing |
| no_bow | the trip error's dependence on AIN, held at its value at 0.9 V |
| no_level_error | the edge step |
| neither | both of these |
| ladder_only | both, and the comparator's noise and hysteresis |

`thd_quantised_dbc` is the same window through `digitise.digitise`, an ideal comparator on
ideal levels, which is the floor of the window and the level step.

## Figures

Model, with parameters from schematic block runs. `signoff sim signoff/duntone.toml digitise
--corner C --out DIR` on commit 8256e7c (ss_cold, ss_hot) and 2dd7666 (tt, ff_hot), whose bench
differs only in a variable's name. tt gave the same figures on 13e31af, and tt and ss_hot again
on 5ca41fb.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| amp_err_pct | 0.133 | 0.095 | 0.119 | 0.117 | 0.3 |
| thd_dbc | -53.37 | -53.84 | -58.41 | -52.21 | |
| ref_thd_dbc, OUT over the same window | -77.97 | -76.83 | -77.69 | -78.59 | |
| thd_diff_db | 24.59 | 22.99 | 19.28 | 26.37 | 3 |
| hd2_dbc | -53.49 | -53.88 | -58.85 | -52.33 | |
| hd3_dbc | -70.38 | -82.56 | -70.61 | -69.64 | |
| sinad_db | 49.55 | 50.36 | 51.37 | 48.89 | |
| offset_mv, digitised less OUT | -1.87 | -0.82 | -1.84 | -1.99 | |
| THD, no_bow | -71.97 | -70.19 | -67.58 | -71.53 | |
| HD2, no_bow | -94.86 | -72.01 | -69.95 | -75.15 | |
| THD, no_level_error | -54.33 | -54.92 | -56.40 | -52.66 | |
| THD, neither | -70.63 | -74.93 | -72.93 | -74.46 | |
| THD, ladder_only | -74.21 | -73.58 | -77.15 | -77.06 | |
| THD, ideal comparator and levels | -73.97 | -78.16 | -71.34 | -72.84 | |

Block figures of the same runs:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tau1, tau2, tau21 (us) | 20.62, 20.79, 20.61 | 24.82, 24.98, 24.81 | 27.12, 27.29, 27.11 | 17.03, 17.20, 17.02 |
| slow and fast modes (us) | 54.30, 7.89 | 65.28, 9.50 | 71.33, 10.38 | 44.91, 6.52 |
| edge step d (uV) | -1.679 | -2.052 | +2.669 | -2.581 |
| largest misfit of the level errors (mV) | 0.003 | 0.009 | 0.018 | 0.000 |
| level error at k = 256, 512, 768, dcgen bench (mV) | -0.072, -0.135, -0.073 | -0.104, -0.198, -0.111 | +0.163, +0.281, +0.143 | -0.088, -0.176, -0.088 |
| the same in the model's window, at the strobes (mV) | -0.067, -0.158, -0.093 | -0.103, -0.218, -0.121 | +0.143, +0.277, +0.127 | -0.078, -0.199, -0.116 |
| largest VDC ripple at the strobes (mV, at k) | 1.50 (513) | 1.41 (511) | 1.18 (511) | 1.74 (513) |
| wait, first level and one step (us) | 425.5, 122.5 | 511.5, 147.5 | 558.5, 160.5 | 351.5, 101.5 |
| trip error at 0.5, 0.7, 0.9, 1.1, 1.3 V (mV) | 3.49, 1.62, 1.22, 1.52, 2.24 | 2.23, 0.73, 0.38, 0.64, 1.43 | 2.69, 1.22, 0.89, 1.04, 1.48 | 3.73, 1.81, 1.33, 1.74, 2.53 |
| hysteresis at 0.9 V (mV) | 0.032 | 0.021 | 0.068 | 0.060 |
| noise, AIN-referred, estimate (uV rms) | 241 | 185 | 261 | 300 |

The trimmed comparator deck reads the cmp bench's trip points within 0.05 mV at every corner,
the scatter that the time steps leave at reltol 1e-5. Its hysteresis at 0.9 V is 0.02 to 0.07
mV, against the cmp bench's worst of 0.07 to 0.12 mV over the five levels. Both are far below
the level step and the trip bow.

The model's levels at the strobes differ from the bench's means by up to 0.03 mV. They are VDC
at one phase of the pattern, which carries the ripple's value there (about 0.02 mV at k = 256
and 768), and what the shortest wait leaves of the last step.

## What sets the THD

The comparator's trip bow sets it. At tt the trip stands (3.49 + 2.24)/2 - 1.22 = 1.64 mV higher
at the ends than in the middle. A quadratic error b (x/A)^2 gives HD2 = (b/2)/A, 0.82 mV against
the 0.399 V tone, or -53.7 dBc, and the model reads HD2 -53.5 dBc. Holding the trip error at its
middle value (no_bow) takes HD2 to -94.9 dBc at tt and the THD to -72.0 dBc. The trip curve's
odd part (the trips at 0.7 and 1.1 V do not lie halfway between the middle and the ends) gives
HD3 near -70 dBc at tt, ss_hot and ff_hot, and it goes with the bow.

The DC levels' edge-count error comes second. It is a tent in k of 0.14 mV at the ends of the
range and 0.28 mV at mid scale at tt, AIN-referred. A tent that falls by c from the middle to the
tone's peaks gives HD2 of (4/3 pi) c, which is -76.6 dBc at tt and 6 dB more at ss_hot, where
the error has the opposite sign and is largest. The no_bow pass shows it at ss_cold, ss_hot and
ff_hot (HD2 -72.0, -70.0 and -75.2 dBc). At tt it happens to cancel the window's own HD2 (-78.3
dBc with an ideal comparator), which leaves -94.9 dBc. At ss_hot it works against the bow, so the
full THD is 2 dB lower than without it.

Below both lies the floor of a 1024-sample window. The ideal comparator on ideal levels reads
-71.3 to -78.2 dBc, against -76.8 to -78.6 dBc for OUT itself over the same samples, because
the 1.56 mV steps are not averaged out over 10.2 cycles of the tone. The comparator's noise, the
ladder's ripple (up to 1.7 mV at VDC next to mid scale) and what the waits leave move the THD by
up to 6 dB either way from that floor (neither and ladder_only), since they change which samples
fall on which side of the few steps that set it. On the recorded period of the tt run,
`digitise.digitise` with an ideal comparator reads -74.0, -76.3, -79.4 and -84.6 dBc over 1024,
2048, 4096 and 16384 samples, against -78.0, -81.4, -83.5 and -85.7 dBc for OUT (a check in
Python on the bench's own record, not printed by the bench).

digitise_thd therefore misses at every corner by 16 to 23 dB. Without the bow the digitised THD
would still stand 6.0 to 10.1 dB from OUT's (no_bow), from the level errors and from the window's
own floor, which lies 1.3 dB below to 6.4 dB above OUT's. The amplitude is met with more than half
of its limit to spare. Its error follows the trip curve's slope, -1.25 mV over 0.8 V at tt
(0.16 %), and without the bow it reads 0.02 % or less.

## Cost

A run took 6 min 10 s to 6 min 29 s here, two corners at a time. At tt that was 1 min for the
filter model's block decks, 20 s for the dcgen bench, 2 min 30 s for the trimmed comparator deck
with the ladder's AC run, 45 s for the product tone and 1 min 55 s for the five passes of 529
levels. The bench's limit is 40 minutes, about twice this on a machine 2.8 times slower. The four
corners add about 25 core-minutes to a sign-off run.
