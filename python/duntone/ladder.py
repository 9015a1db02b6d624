"""The DC generator's ladder as an ideal two-stage RC network, driven by a periodic pattern."""
import math

import numpy as np
from scipy.linalg import expm

BIT = 250e-9                  # one CKL period
SPAN = 0.8                    # VREFP - VREFN with the bench references
OVERSAMPLE = 8                # points a bit in a computed waveform

# RC of one stage at each corner: the kit's resistance and MIM values with the resistor's own
# capacitance, the wire and the comparator's 0.1 pF
STAGE_RC = {"tt": 20.6e-6, "ss_cold": 25.3e-6, "ss_hot": 27.6e-6, "ff_hot": 17.3e-6}
FASTEST_RC = min(STAGE_RC.values())


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("a pattern is a non-empty sequence of 0 and 1")
    return bits.astype(float)


def _rc(rc):
    if isinstance(rc, bool) or not isinstance(rc, (int, float)) or not math.isfinite(rc) or rc <= 0:
        raise ValueError(f"the stage RC must be a positive number of seconds, not {rc!r}")
    return float(rc)


def waveforms(bits, rc):
    """MID and VDC less their mean, in volts, at OVERSAMPLE points a bit over one period of the
    repeated pattern, from its Fourier series through the ladder. Point 0 is the start of bit 0."""
    bits = _bits(bits)
    rc = _rc(rc)
    count = bits.size
    points = count * OVERSAMPLE
    harmonic = np.fft.fftfreq(points, d=1.0 / points)
    spectrum = np.fft.fft(bits)[np.mod(harmonic.astype(int), count)] / count
    spectrum *= np.exp(-1j * np.pi * harmonic / count) * np.sinc(harmonic / count)
    spectrum[0] = 0.0

    # 1 / (1 + 3 sRC + (sRC)^2) to VDC, (1 + sRC) times that to MID
    s = 2j * np.pi * harmonic / (count * BIT) * rc
    vdc = spectrum / (1 + 3 * s + s * s)
    mid = vdc * (1 + s)
    return (np.real(np.fft.ifft(mid)) * points * SPAN, np.real(np.fft.ifft(vdc)) * points * SPAN)


def ripple(bits, rc):
    """Peak to peak of VDC, in volts, over one period of the repeated pattern."""
    vdc = waveforms(bits, rc)[1]
    return float(vdc.max() - vdc.min())


def segment(rc, duration):
    """State transition of (MID, VDC) over duration bits of a constant input: a matrix for the
    state and a vector for the input, both in units of the span."""
    rate = BIT / _rc(rc)
    system = np.zeros((3, 3))
    system[:2, :2] = np.array([[-2.0, 1.0], [1.0, -1.0]]) * rate
    system[0, 2] = rate
    step = expm(system * duration)
    return step[:2, :2], step[:2, 2]
