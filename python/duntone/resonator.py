from dataclasses import dataclass
import math

# WORD FORMATS
FRACTION = 32                 # fractional bits of every state and of a2
STATE_BITS = 36               # two's complement, so states span -8 to 8
SHIFT_BITS = 4
A2_BITS = 32
A2_SHORT_BITS = 16            # a2 bits kept for the NTF term
ERROR_SHORT_FRACTION = 12     # e(n-1) fraction kept for the NTF term
FRAME_BITS = SHIFT_BITS + A2_BITS + 2 * STATE_BITS

ONE = 1 << FRACTION
STATE_MAX = (1 << (STATE_BITS - 1)) - 1
STATE_MIN = -(1 << (STATE_BITS - 1))
LEVEL = 2 * ONE               # quantiser levels are +-2
FULL_SCALE = 2.0

# FLAG THRESHOLDS
# The range flag sits above the largest amplitude that configure() accepts, because x1 carries
# the modulator's noise on top of the tone (a tone of 0.54 at the product frequency takes x1 to
# 0.541). It stays below 0.567, where int2's amplifier falls under 70 dB of gain at its worst
# corner.
RANGE_FRACTION = 0.54                             # of full scale, the biquad's output range
RANGE_FLAG_FRACTION = 0.56                        # of full scale, |x1| that raises out_of_range
RANGE_LIMIT = int(RANGE_FLAG_FRACTION * FULL_SCALE * ONE)
OVERLOAD_LIMIT = 10 * ONE                         # |u| at the quantiser input, where e saturates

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

def configure(fclk, f0, amplitude=PRODUCT_AMPLITUDE, phase=0.0, shift=PRODUCT_SHIFT):
    """Register words for a tone of f0 at clock fclk.

    amplitude is a fraction of full scale (0.5 puts x1 at 1.0 in published units),
    phase is in radians and shift sets a1 = 2**-shift.
    """
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"amplitude {amplitude} must be positive")
    if amplitude > RANGE_FRACTION:
        raise ValueError(
            f"amplitude {amplitude} of full scale is beyond the biquad's range of {RANGE_FRACTION}")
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


def product_setting():
    return configure(FCLK, F0)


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


def run(setting, samples):
    """x1 before each step and the quantiser output y, as lists of ints."""
    model = Resonator(setting)
    x1 = []
    levels = []
    for _ in range(samples):
        x1.append(model.x1)
        levels.append(model.step())
    return x1, levels, model
