# dcgen, the DC level generator

## Design
The logic holds a 1024-bit pattern with k ones in memory B and sends it, retimed by CKL, as
DCBIT. dcgen inverts DCBIT once in a local inverter, which drives a pair of reference switches,
a PMOS from VREFP and an NMOS from VREFN. Their common drain SW feeds a two-stage ladder of
res_high_po and MIM, and the second stage's capacitor is VDC. The mean of VDC over a pattern
period is

    V = VREFN + (k/1024) (VREFP - VREFN)

which is 0.78 mV a step with the bench references of 1.3 and 0.5 V. Levels from k = 256 to 768
are used.

| port | direction | use |
|---|---|---|
| VDDA, VSS | supply | the input inverter; VSS also takes the ladder's capacitors |
| DCBIT | in | the pattern from the logic; a one puts VREFP on SW |
| VREFP, VREFN | in | the references; VREFP also biases the PMOS's own well |
| VDC | out | the level, to the comparator |

| device | size | reason |
|---|---|---|
| xmbp, xmbn | 9 / 0.15 and 3.1 / 0.15 um | threshold 0.72 to 1.03 V, within 90 mV of VDDA/2, so that both edges of DCBIT are delayed alike |
| xmp | 36 / 0.5 um, well on VREFP | 1.01, 0.63, 0.60 and 0.46 kohm at ss_cold, tt, ss_hot and ff_hot |
| xmn | 8 / 0.5 um | 0.53, 0.42, 0.92 and 0.44 kohm at the same corners |
| xr1, xr2 | res_high_po, 0.35 x 2054 um | 2.0 Mohm each |
| xc1a to xc1j, xc2a to xc2j | MIM, 22.2 x 22.2 um | ten units of 1.0 pF a stage |

The on-resistances are from a DC check of the two devices with 1 mV across them (plain ngspice,
kit corners, not part of the bench).

## Equations

### Ladder
With equal stages R and C, the transfer to VDC is 1 / (1 + 3 sRC + (sRC)^2). Its modes are

    tau_slow = (3 + sqrt 5)/2 RC = 2.62 RC
    tau_fast = (3 - sqrt 5)/2 RC = 0.38 RC

and a step leaves 1.171 of its size in the slow mode, so the wait until VDC is within a band e of
a new level after a step dV is

    t = 2.62 RC ln(1.171 dV / e)

which is 18.5 RC for 0.4 V into 0.4 mV. The resistor's own capacitance (about 0.14 pF at each end
in the kit's model), the wire and the comparator's 0.1 pF add about 0.3 pF to each stage. With
the kit's corner values and the resistor's temperature coefficient, RC is 20.6 us at tt, 25.3 us
at ss_cold, 27.6 us at ss_hot and 17.3 us at ff_hot.

### Ripple
At k = 256, 512 and 768 the pattern repeats every 4 or 2 bits, so VDC carries only the pattern's
fundamental at k fclk/1024 (1 MHz at k = 256 and 768, 2 MHz at k = 512) and its harmonics. The
fundamental of a one-bit wave of 0.8 V has an amplitude of (1.6 V/pi) sin(pi k/1024), and the
ladder passes 1/(2 pi f RC)^2 of it. Between these levels the pattern does not repeat within 1024
bits, and next to mid scale its slow error reaches VDC nearly unfiltered
(`doc/notes/dcgen-ripple-mid-scale.md`). The expected ripple below is the Fourier series of each
pattern through the ideal ladder.

### Switch resistance and edges
The switches' on-resistance adds to R while each is on. A difference Rn - Rp moves the level by

    dV = (k/1024) (1 - k/1024) (VREFP - VREFN) (Rn - Rp) / R

which is 0.1 mV per kohm at k = 512 with R = 2 Mohm. A one that lasts dt longer than its bits
moves the level by (VREFP - VREFN) dt times the number of runs of ones a second, which is 1.6 mV
per ns at k = 512 and 0.8 mV per ns at k = 256 and 768. A difference in on-resistance also
skews the edges of SW by (Rn - Rp) C_sw.

The PMOS has 1.3 V of gate drive at every corner, because its source and well sit on VREFP. The
NMOS has VDDA - 0.5 V with 0.5 V of body bias, 1.12 V at ss_cold, and it is weakest at ss_hot.
The ratio of the two resistances moves by almost three times over the corners, so the widths put
the NMOS in the middle of the PMOS's range rather than matching them at one corner. The largest
difference is 0.48 kohm at ss_cold, 0.05 mV by the first equation.

### Reference current
The ladder takes (k/1024)(VREFP - V)/R from VREFP and returns as much into VREFN, 0.1 uA each at
k = 512. SW's capacitance is charged from VREFP at each rising edge and emptied into VREFN at
each falling one, C_sw (VREFP - VREFN) f_edges from each, with 2 MHz of rising edges at k = 512.

### Noise
Every capacitor of a passive network at one temperature holds kT/C of noise, so VDC carries
sqrt(kT/C2), nearly all of it below the slow mode's 3 kHz. The kit writes res_high_po with
isnoisy=0, which ngspice does not know and drops, so the resistors do make thermal noise in
`.noise` (a 2 Mohm res_high_po into 10 pF read 20.2 uV against 20.3 uV for kT/C).

## Bench
`benches/dcgen.sp` feeds the patterns (bit n is one where floor((n+1)k/1024) > floor(nk/1024))
as pulse sources with 1 ns edges through 500 ohm and 50 fF, the references through the bench's
100 ohm, and loads VDC with 100 fF for the comparator. One run takes k = 512 for 512 us, then
k = 511 for two periods, k = 256 for 856 us and k = 768 for 960 us. Both ladder nodes start at
the level of k = 512 (`.ic`), with the pattern in the middle of a zero bit, where the first stage
passes its mean. The first 256 us are not measured, which leaves at most 1 % of the start error
in the mean at ss_hot. Every other level is reached by a real step. Levels, ripple and currents
are read over the last 1024-bit period of each pattern, 600 us or more after a step of 0.2 V or
more (256 us after the one-step change to k = 511), and the settling time from the step from
k = 256 to 768. The post script checks that each measured
period carries exactly k ones. The noise is a `.noise` run with DCBIT low, where the NMOS holds
the ladder, so it is an estimate for a clocked circuit.

## Figures
Schematic, `signoff sim signoff/duntone.toml dcgen -j 2` of commit dfd8e7f, repeated with the same
figures after the comments of the netlist changed. Expected figures are
from the equations above with the kit's corner values of R and C.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| level error at k = 256, mV | -0.072 | -0.104 | +0.163 | -0.088 |
| level error at k = 512, mV | -0.135 | -0.198 | +0.281 | -0.176 |
| level error at k = 768, mV | -0.073 | -0.111 | +0.143 | -0.088 |
| settling 256 to 768 within 0.4 mV, expected, us | 380 | 467 | 510 | 319 |
| settling, simulated, us | 385.7 | 462.7 | 504.6 | 319.7 |
| ripple at k = 256, expected, mV | 0.043 | 0.029 | 0.024 | 0.061 |
| ripple at k = 256, simulated, mV | 0.047 | 0.053 | 0.076 | 0.064 |
| ripple at k = 768, simulated, mV | 0.045 | 0.040 | 0.049 | 0.064 |
| ripple at k = 512, expected, mV | 0.015 | 0.010 | 0.009 | 0.022 |
| ripple at k = 512, simulated, mV | 0.016 | 0.015 | 0.018 | 0.022 |
| ripple at k = 511, expected, mV | 1.30 | 1.02 | 0.92 | 1.58 |
| ripple at k = 511, simulated, mV | 1.282 | 1.040 | 0.940 | 1.583 |
| reference current, worst period, uA | 0.528 | 0.524 | 0.549 | 0.532 |
| noise at VDC, 1 Hz to 1 MHz, expected, uV rms | 20.1 | 16.7 | 21.8 | 24.3 |
| noise at VDC, `.noise` estimate, uV rms | 20.13 | 16.75 | 21.89 | 24.66 |

Over 8 mismatch samples at tt the worst level error reads 0.115 to 0.151 mV (sample 7), against
0.135 mV without mismatch.

The level errors follow the number of edges (k = 512 has twice as many runs of ones as 256 and
768), so they come mostly from the edges of SW. The equations account for part of them: the
resistance difference gives at most 0.05 mV and the edge skew (Rn - Rp) C_sw 0.05 to 0.08 mV
at ss_cold and ss_hot. We have not broken the rest down. The likeliest source is the window of gate
voltage in which neither switch conducts, from VREFP - |Vtp| to VREFN + Vtn, which the gate's
edge crosses in a time that differs between rising and falling. The worst, 0.28 mV at ss_hot,
is 35 % of the budget.

The bench's largest step is 25 ns, and the edges of SW fall between the sources' breakpoints.
To check that the step does not move the level, we ran the first 60 us of the bench at tt and
ss_hot with a largest step of 0.1 ns as well (copies of the bench's decks, not kept). The mean of
SW over 80 periods of k = 512, which is the level in the steady state, read -0.134 and +0.287 mV
from the ideal against -0.135 and +0.284 mV with the bench's step.

The reference current reads 0.2 uA from the ladder at k = 512 plus about 0.33 uA of edge charge,
an effective C_sw of about 0.1 pF.

Ripple at k = 256, 512 and 768 is a fifth of the budget or less. At k = 511 it is three to four
times the budget at every corner, as the ideal ladder predicts, and dcgen_ripple stays open.

## Cost
A run takes about 20 s on one core here, the kit's load included (`signoff sim` at tt alone:
20 s). The twelve runs of a sign-off (four corners and 8 mismatch samples) took 118 s on two
cores and 233 s of CPU, about 3.9 core-minutes. The bench's limit is 3 minutes a run.
