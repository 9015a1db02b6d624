# Comparator

cmp decides whether VCM + (AIN - VCM)/2 stands above VDC, once at each STROBE. Each side has two
equal capacitor islands. A tracks AIN and B tracks VCM, while C and D both track VDC, each
through a `bswr` switch whose boost is lifted from VCM. At STROBE the switches open and a second
`bswr` on each side joins its two islands, so the P side holds VCM + (AIN - VCM)/2 and the N side
holds VDC. The bottom plates of all four islands sit on one node, step, which is held at VSS while
the inputs track and is then lifted through a small capacitor, so that both sides rise alike into
the common mode of the NMOS pair of a StrongARM latch. The latch fires, an SR latch holds its
decision until the next STROBE, and CMP is high when the P side is above the N side, that is when
AIN is above VCM + 2 (VDC - VCM).

The islands float from the end of one track to the start of the next. VDC therefore gets back in
each cycle what it gave, and AIN gives only the change between samples and half of A's distance
from VCM. No boost capacitor takes its charge from AIN or VDC.

| port | direction | use |
|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V |
| IB3 | input | 10 uA sunk, from a PMOS output of the bias block |
| VCM | input | B's level, and the boost reference of all six switches |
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
of the first 12 decisions it steps against CMP by 16 mV times 0.55 to the power of the decision's
index. It reaches 35 mV either way, and a wrong step near the end is made good by the later ones,
so it ends within about 30 uV of the trip point. AIN then takes +0.3 mV, -0.3 mV, +0.3 mV, -0.4 V,
+0.3 mV, +0.4 V, -0.3 mV, -0.3 mV and +0.3 mV about that point, one a sample, held within 0.05 to
1.5 V. The deck runs the five levels one after another, and then a `.noise` at 0.9 V with the
switches tracking. `benches/cmp_offset.sp` is the same run at 0.9 V alone, for the mismatch
samples. VDC is also held through 5 kohm until the second decision, because the first cycles after
the operating point move up to 28 fC between VDC and the islands, which the 2 Mohm source would
take some 40 us to return. The deck runs at reltol 1e-5 (`doc/notes/cmp-time-step-scatter.md`).

## Results

Schematic, `signoff sim signoff/duntone.toml cmp --corner C` at each corner on commit da8d5d3,
and `signoff sim signoff/duntone.toml cmp_offset --corner tt` for the eight mismatch samples with
the same circuit. Every corner held all 45 test decisions right. The trip points are referred to
AIN against VCM + 2 (VDC - VCM), with VDC as the comparator saw it. They include the 0.03 to
0.6 mV by which the converter's own switch pulls AIN down in the 3.5 ns between its sample and
STROBE.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| decision_ns | 34.8 | 45.6 | 36.4 | 28.7 | 100 |
| hysteresis_mv | 0.115 | 0.085 | 0.080 | 0.066 | 0.3 |
| ain_kick_mv | 0.0001 | 0.0011 | 0.0003 | 0.0033 | 0.05 |
| ain_kick_decision_mv | 0.0001 | 0.0002 | 0.0002 | 0.0004 | |
| vdc_kick_mv | 0.0029 | 0.0024 | 0.0084 | 0.0076 | 0.1 |
| vdc_settled_mv, estimate | 0.17 | 0.14 | -0.47 | -0.43 | |
| current_ua | 11.57 | 11.36 | 11.64 | 16.09 | 60 |
| strobe_ns, STROBE after the sample | 3.47 | 3.62 | 3.57 | 3.41 | |
| trip at 0.5 V, mV | 3.49 | 2.23 | 2.72 | 3.73 | |
| trip at 0.7 V, mV | 1.66 | 0.73 | 1.22 | 1.76 | |
| trip at 0.9 V (offset_mv), mV | 1.22 | 0.38 | 0.89 | 1.33 | |
| trip at 1.1 V, mV | 1.52 | 0.66 | 1.04 | 1.74 | |
| trip at 1.3 V, mV | 2.24 | 1.43 | 1.48 | 2.53 | |
| level_err_mv | 2.27 | 1.85 | 1.84 | 2.41 | |
| noise_uv, estimate | 241 | 185 | 261 | 300 | |
| wall time of the run | 3 min 44 s | 3 min 59 s | 4 min 10 s | 4 min 12 s | |

Over the eight mismatch samples at tt the trip at 0.9 V reads -3.05 to +3.37 mV (sigma 2.0 mV),
against 5 mV. The eight samples took 3 min 50 s on two cores.

Expected against simulated:

| quantity | expected | simulated |
|---|---|---|
| ratio, trip shift at 0.5 and 1.3 V from the one at 0.9 V | 0.8 mV (sigma, mismatch only) | 1.0 to 2.4 mV, nominal, at every corner |
| common mode before the latch fires, above VDC | 0.27 to 0.5 V of lift, less 20 to 40 mV | 0.23 V at tt (0.9 V), 0.22 V at ss_cold (0.5 V) |
| AIN kick at the next sample | none behind 1.8 kohm and 20 pF | 0.1 to 3.3 uV |
| decision time | a few ns | 29 to 46 ns |
| sampled noise, AIN-referred | 271 uV at 300 K | 241 uV at tt |
| offset over the mismatch samples | 1.8 mV (sigma) | 2.0 mV (sigma) |

The trip stands 1.0 to 2.4 mV higher at 0.5 and 1.3 V than at 0.9 V at every corner, a bow
that the digitiser reads as distortion of the same size. At the ends A and B are 0.4 V apart
when they are sampled, and the gate capacitance of the input devices, held off with x at VDDA,
depends on the gate voltage, so the two islands are no longer equal. The lift is smaller than
expected because the input devices' gates and the switches add more to each island than
assumed. The decision is slower than the latch's time constant suggests because the islands
follow the pair's sources down as the pair turns on, from 1.13 to 0.65 V within 6 ns at 0.9 V
and tt, so the pair integrates with little overdrive. The noise is lower than expected because
the islands carry more than their MIM.

vdc_settled_mv is VDC's offset at the last test decision carried on by its drift over the
ladder's 40 us. At 125 C it reads -0.43 to -0.47 mV, which the DC generator's level budget of
0.8 mV must carry. At tt and ss_cold the drift is still the release of the testbench's start-up
hold, so those figures are not a settled value. The first design, with 110 fF islands
(`doc/notes/cmp-offset-mismatch.md`), read the same settled offsets within 0.02 mV.

## IB3 and the bias block

cmp sinks 10 uA at IB3 into a 4/1 NMOS diode, as the OTAs take IB1 and IB2. The bias block must
add a fourth PMOS output on pgate, 96/4 as xmp2 (10 uA from the bench's 10 uA IREF), its drain to
a new port IB3, and a wire load of about 50 fF as Cwib1 and Cwib2. Its budget of IB/IREF within
5 % then covers IB3 too. The testbench stands in for it with 10 uA, 5 Mohm and 110 fF from the
comparator's supply.
