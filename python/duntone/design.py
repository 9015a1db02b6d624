"""Nominal figures of the analog chain, from its capacitor counts and bench references."""
import math

# CLOCK AND TONE
FCLK = 4.0e6
TONE_CYCLES = 163
RECORD = 65536
F0 = TONE_CYCLES * FCLK / RECORD

# BENCH REFERENCES
VREFP = 1.3
VREFN = 0.5
VCM = 0.9
VR = (VREFP - VREFN) / 2

# CAPACITOR UNITS (100 fF each)
UNIT = 100e-15
C_DAC = 33
C_FB = 16
C_INT1 = 440
C_DAMP = 20
C_IN2 = 3
C_INT2 = 108

# RC LADDER AND ADC LOAD
R_POLE1 = 3.2e3
C_POLE1 = 300 * UNIT
R_POLE2 = 1.8e3
C_POLE2 = 200 * UNIT
C_ADC = 2e-12

GAIN = C_DAC / C_FB


def biquad(f, fclk=FCLK):
    """Complex response of the biquad at f, normalised to its DC gain.

    int1:  (C_INT1 + C_DAMP) x(n) = C_INT1 x(n-1) + C_DAC u(n) - C_FB y(n)
    int2:  y(n+1) = y(n) + (C_IN2 / C_INT2) x(n)
    V2 holds each y for a whole clock, so the zero-order hold is included.
    """
    z = complex(math.cos(2 * math.pi * f / fclk), math.sin(2 * math.pi * f / fclk))
    total = C_INT1 + C_DAMP
    a = C_INT1 / total
    b_in = C_DAC / total
    b_fb = C_FB / total
    k = C_IN2 / C_INT2
    h = b_in * k / ((z - 1) * (1 - a / z) + b_fb * k)
    x = math.pi * f / fclk
    hold = math.sin(x) / x if x else 1.0
    return h / GAIN * hold


def rc_pole(f, c_load=C_ADC):
    """V2 to OUT through the two RC stages, with c_load on OUT."""
    s = complex(0, 2 * math.pi * f)
    c_end = C_POLE2 + c_load
    return 1 / (1 + s * (R_POLE1 * (C_POLE1 + c_end) + R_POLE2 * c_end)
                + s * s * R_POLE1 * C_POLE1 * R_POLE2 * c_end)


def predicted_amplitude(tone_amplitude, f=F0, vr=VR):
    """Output amplitude in volts for a resonator tone of the given amplitude.

    The quantiser levels are +-2, so full scale is 2 and a tone of amplitude A
    reaches the DAC as (A / 2) Vr.
    """
    return tone_amplitude / 2 * vr * GAIN * abs(biquad(f)) * abs(rc_pole(f))


def dc_level(density, vr=VR, vcm=VCM):
    """Ideal output for a bitstream of the given density of ones."""
    return vcm + GAIN * vr * (2 * density - 1)
