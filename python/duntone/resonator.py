from dataclasses import dataclass
import math

import numpy as np
from scipy import signal

from duntone import design

# WORD FORMATS
FRACTION = 32                 # fractional bits of every state and of a2
STATE_BITS = 36               # two's complement, so states span -8 to 8
SHIFT_BITS = 4
A2_BITS = 32
A2_SHORT_BITS = 16            # a2 bits kept for the NTF term
ERROR_SHORT_FRACTION = 12     # e(n-1) fraction kept for the NTF term
FRAME_BITS = SHIFT_BITS + A2_BITS + 2 * STATE_BITS
RESET_STAGES = 2              # CKL edges from the release of rst to the end of reset

ONE = 1 << FRACTION
STATE_MAX = (1 << (STATE_BITS - 1)) - 1
STATE_MIN = -(1 << (STATE_BITS - 1))
LEVEL = 2 * ONE               # quantiser levels are +-2
FULL_SCALE = 2.0

# FLAG THRESHOLDS
# The range flag stays below 0.567 of full scale, where int2's amplifier falls under 70 dB of
# gain at its worst corner. configure() keeps x1 under it with the modulator's noise included.
RANGE_FLAG_FRACTION = 0.56                        # of full scale, |x1| that raises out_of_range
RANGE_LIMIT = int(RANGE_FLAG_FRACTION * FULL_SCALE * ONE)
OVERLOAD_LIMIT = 10 * ONE                         # |u| at the quantiser input, where e saturates

# AMPLIFIER RANGES
# 70 dB ranges at ss_hot, the worst corner of both amplifiers (ota_gain bench, schematic, IB1 of 12.5 uA)
V1_RANGE = (0.379, 1.209)                         # int1's ota, V
V2_RANGE = (0.270, 1.351)                         # int2's ota2, V

# GATE OXIDE
# xsy and xscds (bswr) lift their gate from VCM while their channel sits at V1. At 1.98 V and
# -40 C with high MIM capacitance the gate reaches 2.64 V (bswr_gate recorded bench, schematic,
# ff), so V1 must stay above 0.66 V to hold the oxide at 1.98 V. The bound covers the running
# tone only: each start from reset takes V1 below it whatever the tone, and the turn-on
# overshoot of the boosted gates is not in it (Resonator logic, section Configuration limits).
OXIDE_LIMIT = 1.98                                # V across a thin gate oxide
BOOSTED_GATE = 2.64                               # V, bswr's gate with its reference at VCM
V1_LOWEST = BOOSTED_GATE - OXIDE_LIMIT

# SWING CHECK
# The check runs the integer model through the biquad's equations with the filter at rest, as
# after reset. Its peaks must stay this far inside every bound, which covers the modulator's
# noise peaks that a longer run finds (up to 3 mV on V1 from 16384 to 131072 clocks).
CHECK_CLOCKS = 16384
CHECK_PERIODS = 2.5
SWING_MARGIN = 0.005                              # V on V1 and V2
X1_MARGIN = 0.005                                 # of full scale, under the range flag
X2_LIMIT = 7 * ONE                                # |x2|, an eighth under saturation

# PRODUCT SETTING
FCLK = 4.0e6
TONE_CYCLES = 163
RECORD = 65536
F0 = TONE_CYCLES * FCLK / RECORD
PRODUCT_SHIFT = 6
PRODUCT_AMPLITUDE = 0.5       # of full scale

# PUBLISHED EXAMPLE
# "Sinusoidal Signal Generator for ADC Testing in Mixed-Signal SOC", section 4
EXAMPLE_FCLK = 1.0e6
EXAMPLE_SHIFT = 7
EXAMPLE_A2 = 4.81928e-3
EXAMPLE_X1 = 0.0
EXAMPLE_X2 = 0.78539


@dataclass(frozen=True)
class Setting:
    """Register words: a1 = 2**-shift, a2 = a2_word * 2**-32, states in 2**-32 units."""
    shift: int
    a2: int
    x1: int
    x2: int

    def __post_init__(self):
        if not 0 <= self.shift < (1 << SHIFT_BITS):
            raise ValueError(f"shift {self.shift} outside 0 to {(1 << SHIFT_BITS) - 1}")
        if not 0 <= self.a2 < (1 << A2_BITS):
            raise ValueError(f"a2 word {self.a2} outside {A2_BITS} bits")
        for name in ("x1", "x2"):
            if not STATE_MIN <= getattr(self, name) <= STATE_MAX:
                raise ValueError(f"{name} word outside {STATE_BITS} bits")

    @property
    def a1_value(self):
        return 2.0 ** -self.shift

    @property
    def a2_value(self):
        return self.a2 / ONE

    def frame(self):
        """Serial frame, most significant bit first: shift, a2, x1(0), x2(0)."""
        word = self.shift
        word = (word << A2_BITS) | self.a2
        word = (word << STATE_BITS) | (self.x1 & ((1 << STATE_BITS) - 1))
        word = (word << STATE_BITS) | (self.x2 & ((1 << STATE_BITS) - 1))
        return [(word >> (FRAME_BITS - 1 - i)) & 1 for i in range(FRAME_BITS)]

    @classmethod
    def from_frame(cls, word):
        mask = (1 << STATE_BITS) - 1
        x2 = _signed(word & mask)
        x1 = _signed((word >> STATE_BITS) & mask)
        a2 = (word >> (2 * STATE_BITS)) & ((1 << A2_BITS) - 1)
        shift = (word >> (2 * STATE_BITS + A2_BITS)) & ((1 << SHIFT_BITS) - 1)
        return cls(shift, a2, x1, x2)


def _signed(word):
    return word - (1 << STATE_BITS) if word >> (STATE_BITS - 1) else word


def _saturate(value):
    if value > STATE_MAX:
        return STATE_MAX, True
    if value < STATE_MIN:
        return STATE_MIN, True
    return value, False


def to_word(value):
    return int(round(value * ONE))


# AMPLITUDE AND FREQUENCY

def tone_angle(a1, a2):
    """w0*T of the loop z^2 - (2 - a1*a2) z + 1, for 0 < a1*a2 < 4."""
    product = a1 * a2
    if not 0 < product < 4:
        raise ValueError(f"a1*a2 = {product} gives no tone")
    return math.acos(1 - product / 2)


def amplitude(a1, a2, x1_0, x2_0):
    """Tone amplitude of x1 in published units.

    This is equations (2) and (3) of "Sinusoidal Signal Generator for ADC Testing in
    Mixed-Signal SOC", section 2.1. Where sin(w0T + phase) is near zero, equation (2) is
    0/0 and the same amplitude is taken from x1(0) and the slope instead.
    """
    angle = tone_angle(a1, a2)
    x1_1 = (1 - a1 * a2) * x1_0 + a1 * x2_0
    denominator = math.sin(angle + tone_phase(a1, a2, x1_0, x2_0))
    if abs(denominator) < 1e-6:
        return math.hypot(x1_0, (x1_1 - math.cos(angle) * x1_0) / math.sin(angle))
    return x1_1 / denominator


def tone_phase(a1, a2, x1_0, x2_0):
    """Phase of x1(n) = A sin(n w0T + phase) in radians, from equation (3).

    atan2 takes the quadrant, so that the amplitude is never negative.
    """
    angle = tone_angle(a1, a2)
    x1_1 = (1 - a1 * a2) * x1_0 + a1 * x2_0
    return math.atan2(x1_0 * math.sin(angle), x1_1 - math.cos(angle) * x1_0)


def setting_amplitude(setting):
    return amplitude(setting.a1_value, setting.a2_value, setting.x1 / ONE, setting.x2 / ONE)


def setting_frequency(setting, fclk):
    return tone_angle(setting.a1_value, setting.a2_value) * fclk / (2 * math.pi)


# CONFIGURATION

def tone_words(fclk, f0, amplitude=PRODUCT_AMPLITUDE, phase=0.0, shift=PRODUCT_SHIFT):
    """Register words for a tone of f0 at clock fclk, before any check of the swings.

    amplitude is a fraction of full scale (0.5 puts x1 at 1.0 in published units),
    phase is in radians and shift sets a1 = 2**-shift.
    """
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"amplitude {amplitude} must be positive")
    if not math.isfinite(phase):
        raise ValueError(f"phase {phase} must be finite")
    if not 0 < f0 < fclk / 2:
        raise ValueError(f"f0 {f0} must lie between 0 and fclk/2")

    a1 = 2.0 ** -shift
    a2 = 2 * (1 - math.cos(2 * math.pi * f0 / fclk)) / a1
    a2_word = to_word(a2)
    if not 0 < a2_word < (1 << A2_BITS):
        raise ValueError(f"a2 = {a2} does not fit its word: choose another shift")

    # The quantised a2 sets the true tone, so x1(0) and x2(0) follow it.
    a2 = a2_word / ONE
    angle = tone_angle(a1, a2)
    peak = amplitude * FULL_SCALE
    x1_0 = peak * math.sin(phase)
    x2_0 = (peak * math.sin(angle + phase) - (1 - a1 * a2) * x1_0) / a1
    return Setting(shift, a2_word, to_word(x1_0), to_word(x2_0))


def configure(fclk, f0, amplitude=PRODUCT_AMPLITUDE, phase=0.0, shift=PRODUCT_SHIFT):
    """tone_words() for a tone that keeps every swing inside its bound, else ValueError."""
    if not fclk / RECORD <= f0:
        raise ValueError(f"f0 {f0} is below fclk/{RECORD}, the slowest tone that is checked")
    setting = tone_words(fclk, f0, amplitude, phase, shift)
    problems = swing_problems(setting)
    if problems:
        raise ValueError(f"a tone of {amplitude} of full scale at {f0} Hz, phase {phase}: "
                         + "; ".join(problems))
    return setting


def product_setting():
    """The reset preset."""
    return tone_words(FCLK, F0)


def example_setting():
    return Setting(EXAMPLE_SHIFT, to_word(EXAMPLE_A2), to_word(EXAMPLE_X1), to_word(EXAMPLE_X2))


def raw_setting(fclk, f0, amplitude, shift=PRODUCT_SHIFT):
    """Words for any amplitude, without the range check (overload tests)."""
    a1 = 2.0 ** -shift
    a2_word = to_word(2 * (1 - math.cos(2 * math.pi * f0 / fclk)) / a1)
    angle = tone_angle(a1, a2_word / ONE)
    return Setting(shift, a2_word, 0, to_word(amplitude * FULL_SCALE * math.sin(angle) / a1))


# DATAPATH

class Resonator:
    """Register-transfer model of the logic, one call of clock() per rising CKL edge."""

    def __init__(self, setting=None):
        self.preset = setting or product_setting()
        self.reset()

    def reset(self):
        self.frame = 0
        for bit in self.preset.frame():
            self.frame = (self.frame << 1) | bit
        self.enable = 0
        self.load(self.preset)
        self.reset_edges = RESET_STAGES

    def load(self, setting):
        self.shift = setting.shift
        self.a2 = setting.a2
        self.x1 = setting.x1
        self.x2 = setting.x2
        self.e1 = 0
        self.e2 = 0
        self.bit = 0
        self.overload = 0
        self.range = 0

    def step(self):
        """One sample of the loop; returns y = +1 or -1."""
        a2_short = self.a2 >> (A2_BITS - A2_SHORT_BITS)
        e1_short = self.e1 >> (FRACTION - ERROR_SHORT_FRACTION)
        weight = FRACTION - (A2_SHORT_BITS + ERROR_SHORT_FRACTION)
        ntf_term = ((a2_short * e1_short) << weight) >> self.shift

        u = self.x1 - 2 * self.e1 + ntf_term + self.e2
        y = 1 if u >= 0 else -1
        e, e_saturated = _saturate(y * LEVEL - u)
        x2, x2_saturated = _saturate(self.x2 - y * (self.a2 << 1))
        x1, x1_saturated = _saturate(self.x1 + (x2 >> self.shift))

        if abs(u) > OVERLOAD_LIMIT or e_saturated or x2_saturated or x1_saturated:
            self.overload = 1
        if abs(self.x1) > RANGE_LIMIT:
            self.range = 1
        self.e2 = self.e1
        self.e1 = e
        self.x2 = x2
        self.x1 = x1
        self.bit = 1 if y > 0 else 0
        return y

    def clock(self, rst=0, data=0, enable=0):
        """One rising CKL edge with the inputs sampled there."""
        if rst:
            self.reset()
            return
        if self.reset_edges:
            self.reset_edges -= 1
            return

        rising = enable and not self.enable
        if rising:
            self.load(Setting.from_frame(self.frame))
        else:
            self.step()
        if not enable:
            self.frame = ((self.frame << 1) | (data & 1)) & ((1 << FRAME_BITS) - 1)
        self.enable = 1 if enable else 0

    def state(self):
        return (self.bit, self.x1, self.x2, self.e1, self.e2, self.overload, self.range)


# SWINGS

@dataclass(frozen=True)
class Swing:
    """Peaks of a run from a load: x1 of full scale, x2 in words, V1 and V2 from VCM in volts."""
    x1: float
    x2: int
    v1: float
    v2: float
    overload: int
    range: int


def biquad_outputs(levels, vr=design.VR):
    """V1 and V2 from VCM for a stream of quantiser levels (+1, -1), the filter at rest.

    int1:  (C_INT1 + C_DAMP) x(n) = C_INT1 x(n-1) + C_DAC u(n) - C_FB y(n)
    int2:  y(n+1) = y(n) + (C_IN2 / C_INT2) x(n)
    """
    total = design.C_INT1 + design.C_DAMP
    a = design.C_INT1 / total
    b_in = design.C_DAC / total
    b_fb = design.C_FB / total
    k = design.C_IN2 / design.C_INT2
    poles = [1.0, -(1 + a - b_fb * k), a]
    u = np.asarray(levels, dtype=float) * vr
    return signal.lfilter([b_in, -b_in], poles, u), signal.lfilter([0.0, b_in * k], poles, u)


def swing(setting, clocks):
    model = Resonator(setting)
    levels = np.empty(clocks)
    x1_peak = 0
    x2_peak = 0
    for index in range(clocks):
        x1_peak = max(x1_peak, abs(model.x1))
        levels[index] = model.step()
        x2_peak = max(x2_peak, abs(model.x2))
    v1, v2 = biquad_outputs(levels)
    return Swing(x1_peak / ONE / FULL_SCALE, x2_peak, float(np.max(np.abs(v1))),
                 float(np.max(np.abs(v2))), model.overload, model.range)


def swing_bounds():
    """Largest excursions of V1 and V2 from VCM, the lower and upper bounds taken alike."""
    vcm = design.VCM
    v1 = min(V1_RANGE[1] - vcm, vcm - max(V1_RANGE[0], V1_LOWEST))
    v2 = min(V2_RANGE[1] - vcm, vcm - V2_RANGE[0])
    return v1, v2


def check_clocks(setting, fclk=FCLK):
    frequency = setting_frequency(setting, fclk)
    return max(CHECK_CLOCKS, math.ceil(CHECK_PERIODS * fclk / frequency))


def swing_problems(setting, clocks=None, margins=True):
    """What a run of the setting from its load takes past its bound, as a list of reasons."""
    peaks = swing(setting, clocks or check_clocks(setting))
    v1_bound, v2_bound = swing_bounds()
    x1_bound = RANGE_FLAG_FRACTION
    x2_bound = X2_LIMIT
    if margins:
        v1_bound -= SWING_MARGIN
        v2_bound -= SWING_MARGIN
        x1_bound -= X1_MARGIN
    problems = []
    if peaks.v1 > v1_bound:
        problems.append(f"V1 swings {peaks.v1:.3f} V from VCM, beyond {v1_bound:.3f} V")
    if peaks.v2 > v2_bound:
        problems.append(f"V2 swings {peaks.v2:.3f} V from VCM, beyond {v2_bound:.3f} V")
    if peaks.x1 > x1_bound:
        problems.append(f"x1 reaches {peaks.x1:.4f} of full scale, beyond {x1_bound:.4f}")
    if peaks.x2 > x2_bound:
        problems.append(f"x2 reaches {peaks.x2 / ONE:.3f}, beyond {x2_bound / ONE:.3f}")
    if peaks.overload:
        problems.append("the loop overloads")
    if peaks.range and not margins:
        problems.append("the range flag rises")
    return problems


def run(setting, samples):
    """x1 before each step and the quantiser output y, as lists of ints."""
    model = Resonator(setting)
    x1 = []
    levels = []
    for _ in range(samples):
        x1.append(model.x1)
        levels.append(model.step())
    return x1, levels, model
