# Comparator

cmp decides whether VCM + (AIN - VCM)/2 stands above VDC, once at each STROBE. Each side has two
equal capacitor islands. A tracks AIN and B tracks VCM, while C and D both track VDC, each
through a `bswc` switch. A's boost is lifted from AIN and the others' from VCM. At STROBE the switches open and a `bswj`
on each side joins its two islands, so the P side holds VCM + (AIN - VCM)/2 and the N side
holds VDC. The bottom plates of all four islands sit on one node, step, which is held at VSS while
the inputs track and is then lifted through a small capacitor, so that both sides rise alike into
the common mode of the NMOS pair of a StrongARM latch. The latch fires, an SR latch holds its
decision until the next STROBE, and CMP is high when the P side is above the N side, that is when
AIN is above VCM + 2 (VDC - VCM).

The islands float from the end of one track to the start of the next. VDC therefore gets back in
each cycle what it gave, and AIN gives only the change between samples and half of A's distance
from VCM. No boost capacitor takes its charge from VDC, and only that of A's switch from AIN.

| port | direction | use |
|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V |
| IB3 | input | 10 uA sunk, from a PMOS output of the bias block |
| VCM | input | B's level, and the boost reference of five of the six switches |
| AIN | input | the signal, sampled at STROBE's rising edge |
| VDC | input | the DC generator's level |
| STROBE | input | fclk/4 from the logic, a few ns after the converter's sample, high for about 250 ns |
| CMP | output | full-swing logic level at VDDA, valid from 50 ns after STROBE to the next STROBE |

## Timing

Three delay stages of about 1 to 4 ns each make the internal phases from STROBE:

| phase | rises | falls |
|---|---|---|
| trk (input switches, step clamp) | falls with STROBE | two delays after STROBE falls |
| join | one delay after STROBE | one delay after STROBE falls |
| step drive | two delays after STROBE | with STROBE |
| latch | three delays after STROBE | with STROBE |

The join is complete before step rises, because a joined node at up to 1.1 V keeps the join
switch well on, and the latch fires only after both. On the way back the latch resets and step
falls before the islands part and reconnect to their inputs.

## Design equations

Switch oxide. `bswc` and `bswj` charge a 100 fF boost capacitor to VDDA and share it with a
25 fF MIM from the gate to the bottom plate and some 10 fF of gate wiring, so the gate stands
k VDDA above the reference R, with k = 100/135 = 0.74. At ff_hot (1.98 V) the switches lifted
from VCM reach 0.9 + 1.47 = 2.37 V, 1.67 V above the lowest VDC of 0.7 V and 1.87 V above A when
the join closes at AIN = 0.5 V. A's input switch holds 1.47 V over AIN, and 1.97 V over its island
at the start of a track only when AIN jumps from a join near 1.0 V to 1.5 V. `bswr`, with a full
boost from VCM, reached 2.45 V at ff_hot. At ss_cold A's switch keeps 1.2 V of gate drive at any
AIN, where one lifted from VCM would keep 0.8 V at AIN = 1.3 V, about its threshold with the body
effect.

Trip bow. The trip is ideal only if each island's charge is linear in its voltage at the instant
it is sampled (`doc/notes/cmp-trip-bow.md`). With Q(v) = C0 v + C1 v^2/2 the trip moves by
(C1/C0) x^2/4 referred to AIN, x = AIN - VCM. The pair's gates sit on the islands, depleted,
with C1 of about -15 fF/V against C0 of some 265 fF, so the bow at x = 0.4 V is about 2.3 mV.

Ratio. With equal islands of capacitance C (MIM plus wiring, switches and gates), joining gives

    V_P = VCM + (AIN - VCM) * C_A / (C_A + C_B) = VCM + (AIN - VCM) / 2

Each island's MIM (9.8 by 9.8 um, about 200 fF) has a mismatch of 0.29 % (sigma), so the ratio
is 1/2 within 0.10 % and the trip point at AIN = 0.5 or 1.3 V moves by 0.8 mV (sigma), referred
to AIN. The offset row is taken at 0.9 V, where the ratio does not enter.

Common mode after the step. The step node carries the four islands in series with their own
parasitics p (about 20 to 50 fF each) and its wire, 90 to 180 fF in all, and is driven by the
38 fF of xcx:

    dS = VDDA * C_X / (C_X + C_S),   lift = dS * C / (C + p)

which gives 0.27 to 0.5 V of lift at 1.62 V. The islands also fall by the charge that their
switches leave on opening. An offset between the sides comes only from the two sides' shares of
the step, (1 - k) times their parasitic mismatch, against several mV at AIN if a 0.3 V lift
were taken through a separate coupling capacitor on each island.

Charge from the inputs. A takes (C + p)(AIN - VCM)/2 from AIN in each cycle, 45 fC at
AIN = 1.3 V. That is 2.2 mV on OUT's 20 pF when A reconnects, about 260 ns after STROBE. Behind
1.8 kohm it decays with 36 ns and is gone long before the converter's next sample, 740 ns later.
rcout's slow mode of about 170 ns would leave 2.2 mV times exp(-740/170), some 28 uV, which the
testbench does not model. The kick is linear in AIN and the same whatever the decision. C and D
return to VDC with their own charge, so VDC sees only what the latch's kickback and the switches
leave on them when they reconnect.

Latch time constant. The regenerating pair (xm3 to xm6) sees about 10 fF on each output, which
gives tau = C/(gm_n + gm_p) near 0.1 ns at tt. The decision is set by the integration of the
input pair on dp and dn from the 40 uA tail, a few ns, and the slowest decision comes at ss_cold.

Noise. Each island holds kT/C of the switch's noise, 136 uV for 225 fF at 300 K. V_P - V_N is
half the sum of (A - C) and (B - D), and AIN enters at half gain, so the sampled noise referred
to AIN is sqrt(n_AC^2 + n_BD^2), 271 uV from kT/C. The latch's own noise adds to this and is
not in the estimate.

Offset. The input pair has 72 um2 a side, 0.46 mV (sigma) from the OTA's 0.5 mV at 60 um2. Its
gates load the islands when the pair conducts, about 200 fF against 200 fF, which doubles the
island-referred offset, and AIN enters at half gain, so the offset is about 1.8 mV (sigma) at
AIN. The gate area is where the product of the pair's mismatch and that loading is least for the
islands' size, so the offset falls only as the islands grow.

## Testbench

`benches/cmp.sp` drives AIN through 1.8 kohm and 20 pF with the bench's converter on it, VDC
through 2 Mohm and 20 pF, IB3 as 10 uA with 5 Mohm and 110 fF, and STROBE through the kit's
`buf_2` from a 200 ohm source, 3.4 to 3.6 ns after the converter's sample. CMP drives a second
`buf_2`. A second AIN network with its own converter and no comparator is the reference for the
kick.

The trip point is found in the same run. A bench integrator holds the AIN value, and after each
of the first 14 decisions it steps against CMP by 8 mV times 0.55 to the power of the decision's
index. It reaches 17.8 mV either way, and a wrong step near the end is made good by the later
ones, so it ends within about 4 uV of the trip point (the last step is 3.4 uV), small enough for
a bow of 0.05 mV. AIN then takes +0.3 mV, -0.3 mV, +0.3 mV, -0.4 V,
+0.3 mV, +0.4 V, -0.3 mV, -0.3 mV and +0.3 mV about that point, one a sample, held within 0.05 to
1.5 V. The deck runs the five levels one after another, and then a `.noise` at 0.9 V with the
switches tracking. `benches/cmp_offset.sp` is the same run at 0.9 V alone, for the mismatch
samples. VDC is also held through a thick-oxide NMOS (`nfet_g5v0d10v5`, 4/0.5 um, its gate falling from a
3.3 V bench source in 20 ns at 3.5 us) until the second decision, because the first cycles after
the operating point move up to 28 fC between VDC and the islands, which the 2 Mohm source would
take some 40 us to return. Its channel charge leaves VDC 0.36 mV low at tt when it opens, which
the trip point does not see (it is taken against VDC as the comparator sees it) and which
vdc_settled_mv reads as drift. The deck also writes, at each level, the largest gate to source or
gate to drain voltage of the six switch devices at each time point, and `benches/cmp.py` takes
switch_oxide_v over every cycle but the two 0.4 V overdrives and the decision after each, and
switch_oxide_overdrive_v over the whole run. trip_bow_mv is the trip at 0.9 V less the mean of
those at 0.5 and 1.3 V, as its size, and trip_gain_pct the slope of the trip from 0.5 to 1.3 V,
in percent of AIN. The deck runs at reltol 1e-5 (`doc/notes/cmp-time-step-scatter.md`).

## Results

Schematic, `signoff sim signoff/duntone.toml cmp --corner C` at each corner on commit 61059ee
(bswj's comment changed after the runs started), two runs at a time. Every corner held all 45
test decisions right. The trip points are referred to AIN against VCM + 2 (VDC - VCM), with VDC
as the comparator saw it. They include the 0.03 to 0.6 mV by which the converter's own switch
pulls AIN down in the 3.5 ns between its sample and STROBE.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| decision_ns | 32.8 | 41.7 | 34.6 | 27.0 | 100 |
| hysteresis_mv | 0.065 | 0.059 | 0.017 | 0.030 | 0.3 |
| ain_kick_mv | 0.0098 | 0.0002 | 0.0218 | 0.0401 | 0.05 |
| ain_kick_decision_mv | 0.0097 | 0.0001 | 0.0224 | 0.0305 | |
| vdc_kick_mv | 0.0068 | 0.0063 | 0.0019 | 0.0023 | 0.1 |
| vdc_settled_mv, estimate | 0.025 | 0.021 | -0.275 | -0.267 | |
| current_ua | 11.55 | 11.38 | 11.65 | 16.01 | 60 |
| strobe_ns, STROBE after the sample | 3.47 | 3.62 | 3.57 | 3.41 | |
| trip at 0.5 V, mV | 3.09 | 2.87 | 2.60 | 2.94 | |
| trip at 0.7 V, mV | 1.08 | 0.80 | 0.85 | 0.95 | |
| trip at 0.9 V (offset_mv), mV | 0.58 | 0.24 | 0.38 | 0.48 | |
| trip at 1.1 V, mV | 1.23 | 0.74 | 0.90 | 1.19 | |
| trip at 1.3 V, mV | 2.80 | 2.18 | 2.14 | 2.83 | |
| level_err_mv | 2.51 | 2.64 | 2.22 | 2.46 | |
| trip_bow_mv | 2.36 | 2.29 | 1.99 | 2.41 | 0.05 |
| trip_gain_pct | -0.036 | -0.086 | -0.057 | -0.014 | |
| switch_oxide_v | 1.748 | 1.574 | 1.665 | 1.918 | 1.98 |
| switch_oxide_overdrive_v | 1.837 | 1.645 | 1.758 | 2.011 | |
| noise_uv, estimate | 240 | 164 | 262 | 303 | |
| wall time of the run | 3 min 50 s | 3 min 57 s | 3 min 36 s | 3 min 45 s | |

With `bswr` in place of `bswc` and `bswj` (the circuit of 2b83e77 in the same bench) ff_hot read
switch_oxide_v = 2.448 V, a bow of 1.81 mV and all other rows met.

Over the eight mismatch samples at tt (`signoff sim signoff/duntone.toml cmp_offset --corner tt
--samples 8 -j 2`, same commit) the trip at 0.9 V reads -0.56 to +3.73 mV (sigma 1.52 mV),
against 5 mV. The eight samples took 3 min 4 s on two cores.

Expected against simulated:

| quantity | expected | simulated |
|---|---|---|
| switch oxide, ff_hot | 1.87 V (join at AIN = 0.5 V) | 1.918 V |
| switch oxide in the overdrives, ff_hot | 1.97 V (A's switch, AIN from 1.0 to 1.5 V) | 2.011 V |
| trip bow from the gates' depletion | 2.3 mV | 1.99 to 2.41 mV, nominal, at every corner |
| ratio, trip slope from 0.5 to 1.3 V | 0.8 mV (sigma, mismatch only) at the ends | -0.09 to -0.01 %, nominal |
| AIN kick at the next sample | none behind 1.8 kohm and 20 pF | 0.2 to 40 uV |
| decision time | a few ns | 27 to 42 ns |
| sampled noise, AIN-referred | 271 uV at 300 K | 240 uV at tt |
| offset over the mismatch samples | 1.8 mV (sigma) | 1.5 mV (sigma) |

The bow is that of the pair's gates alone (`doc/notes/cmp-trip-bow.md`). The first design's
`bswr` switches took about 0.8 mV of it back through their channel charge, and the smaller input
switch of `bswc` no longer does. The bow stands 40 to 50 times over its row. The gain error stays
well inside the amplitude budget of 0.3 %.

A's switch now takes its boost capacitor's bottom-plate charge from AIN at the start of each
track, 260 ns after STROBE. The AIN kick at the converter's next sample rose from 3.3 to 40 uV at
ff_hot, against 50 uV, and rcout's slow mode of about 170 ns, which the testbench does not model,
would leave more. The decision-dependent part rose with it to 31 uV.

vdc_settled_mv is VDC's offset at the last test decision carried on by its drift over the
ladder's 40 us. At 125 C it reads -0.27 mV, which the DC generator's level budget of 0.8 mV must
carry. At tt and ss_cold the drift is still the release of the testbench's start-up hold, so
those figures are not a settled value.

## IB3 and the bias block

cmp sinks 10 uA at IB3 into a 4/1 NMOS diode, as the OTAs take IB1 and IB2. The bias block must
add a fourth PMOS output on pgate, 96/4 as xmp2 (10 uA from the bench's 10 uA IREF), its drain to
a new port IB3, and a wire load of about 50 fF as Cwib1 and Cwib2. Its budget of IB/IREF within
5 % then covers IB3 too. The testbench stands in for it with 10 uA, 5 Mohm and 110 fF from the
comparator's supply.
