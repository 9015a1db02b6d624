"""Digitising a periodic signal level by level with the DC generator and the comparator."""
from dataclasses import dataclass
import math

import numpy as np

from duntone import design, measure

# MEMORY B AND THE LADDER
PATTERN_BITS = 1024
FIRST_LEVEL = 256              # levels in use, from VREFN + span / 4
LAST_LEVEL = 768               # to VREFN + 3 span / 4
AIN_GAIN = 0.5                 # AIN's deviation from VCM as the comparator samples it

# RECORD
STROBE_CLOCKS = 4
SAMPLE_RATE = design.FCLK / STROBE_CLOCKS  # one decision a STROBE
RECORD_SAMPLES = 65536 // 4    # a bitstream period, between two cmp_first markers
WINDOW = 1024                  # decisions counted at each level


class DigitiseError(ValueError):
    pass


def dc_level(k, vrefp, vrefn):
    """The DC generator's level for pattern k."""
    _check_level(k)
    return vrefn + k / PATTERN_BITS * (vrefp - vrefn)


def threshold(k, vrefp, vrefn, vcm):
    """AIN at which the comparator changes its decision at level k.

    The comparator compares VCM + (AIN - VCM) / 2 with VDC, so CMP is high for AIN above
    VCM + (VDC - VCM) / AIN_GAIN.
    """
    return vcm + (dc_level(k, vrefp, vrefn) - vcm) / AIN_GAIN


def levels(count, first=FIRST_LEVEL, stride=1):
    """count levels from first, stride apart, all inside the range in use."""
    if not isinstance(count, (int, np.integer)) or count < 2:
        raise DigitiseError(f"a level set needs at least two levels, got {count!r}")
    if not isinstance(stride, (int, np.integer)) or stride < 1:
        raise DigitiseError(f"the stride must be a whole number of 1 or more, got {stride!r}")
    last = first + (count - 1) * stride
    if first < FIRST_LEVEL or last > LAST_LEVEL:
        raise DigitiseError(f"levels {first} to {last} leave the range {FIRST_LEVEL} to {LAST_LEVEL}")
    return [first + index * stride for index in range(count)]


def covering(low, high, margin, vrefp, vrefn, vcm):
    """The consecutive levels whose thresholds reach from margin below low to margin above high.

    The levels may run past the range in use, because a tone that spans the references needs
    thresholds beyond them to hold the comparator's offset.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high and margin >= 0):
        raise DigitiseError(f"no level set covers {low!r} to {high!r} with a margin of {margin!r}")
    step = threshold(1, vrefp, vrefn, vcm) - threshold(0, vrefp, vrefn, vcm)
    first = math.floor((low - margin - threshold(0, vrefp, vrefn, vcm)) / step + 1e-9)
    last = math.ceil((high + margin - threshold(0, vrefp, vrefn, vcm)) / step - 1e-9)
    if first < 0 or last > PATTERN_BITS:
        raise DigitiseError(f"levels {first} to {last} leave the patterns 0 to {PATTERN_BITS}")
    return list(range(first, last + 1))


def settle_clocks(step_v, slow_tau, fast_tau, band, clock=1 / design.FCLK):
    """Clocks that the test program waits after a step of step_v in VDC, in whole STROBE periods.

    A step leaves slow / (slow - fast) of its size in the ladder's slow mode, so VDC is within
    band once that part has decayed to band.
    """
    if not (0 < fast_tau < slow_tau and band > 0 and clock > 0 and math.isfinite(step_v)):
        raise DigitiseError("the wait needs a slow mode above a fast one, and a positive band and clock")
    left = abs(step_v) * slow_tau / (slow_tau - fast_tau)
    if left <= band:
        return 0
    clocks = math.ceil(slow_tau * math.log(left / band) / clock)
    return -(-clocks // STROBE_CLOCKS) * STROBE_CLOCKS


def counts(decisions):
    """Each sample's count of levels that lie below it, from one row of decisions a level."""
    try:
        table = np.asarray(decisions)
    except (TypeError, ValueError) as error:
        raise DigitiseError(f"decisions are not a table: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < measure.MINIMUM_SAMPLES:
        raise DigitiseError(f"decisions must be levels x samples, got shape {table.shape}")
    if not np.isin(table, (0, 1)).all():
        raise DigitiseError("decisions hold values other than 0 and 1")
    return table.sum(axis=0).astype(int)


def values(sample_counts, thresholds):
    """AIN of each sample from its count, at the middle of the step that holds it.

    A count of 0 or of every level lies outside the levels, and is refused rather than
    clipped, because a clipped sample reads as distortion.
    """
    edges = np.asarray(thresholds, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise DigitiseError("thresholds must rise")
    step = np.diff(edges)
    if not np.allclose(step, step.mean(), rtol=1e-6, atol=0):
        raise DigitiseError("thresholds must be evenly spaced")
    found = np.asarray(sample_counts)
    if found.ndim != 1 or not np.issubdtype(found.dtype, np.integer):
        raise DigitiseError("counts must be a row of whole numbers")
    outside = np.count_nonzero((found <= 0) | (found >= edges.size))
    if outside:
        raise DigitiseError(f"{outside} samples lie outside the levels")
    return edges[0] + (found - 0.5) * step.mean()


def decide(ain, thresholds, offset=0.0):
    """Ideal decisions of a comparator with an AIN-referred offset, one row a level."""
    record = np.asarray(ain, dtype=float)
    edges = np.asarray(thresholds, dtype=float)
    if record.ndim != 1 or edges.ndim != 1:
        raise DigitiseError("AIN and the thresholds must each be one row")
    return (record[np.newaxis, :] > edges[:, np.newaxis] + offset).astype(int)


@dataclass
class Tone:
    amplitude_v: float
    offset_v: float
    thd_dbc: float
    sinad_db: float
    harmonics_dbc: dict


def tone(samples, frequency=design.F0, rate=SAMPLE_RATE, harmonics=(2, 3, 4, 5)):
    """Amplitude and harmonics fitted at their known frequencies to the digitised window."""
    try:
        fit = measure.fit_harmonics(samples, frequency, rate, harmonics)
    except ValueError as error:
        raise DigitiseError(str(error)) from None
    return Tone(fit.amplitude, fit.offset, fit.thd_dbc, fit.sinad_db,
                {order: fit.hd_dbc(order) for order in harmonics})


def digitise(ain, level_set, vrefp, vrefn, vcm, offset=0.0):
    """The test program's procedure on a known AIN window, with an ideal comparator."""
    edges = [threshold(k, vrefp, vrefn, vcm) for k in level_set]
    return values(counts(decide(ain, edges, offset)), edges)


def _check_level(k):
    if not isinstance(k, (int, np.integer)) or not 0 <= k <= PATTERN_BITS:
        raise DigitiseError(f"level {k!r} is not a whole number from 0 to {PATTERN_BITS}")


def amplitude_error_pct(found, reference):
    if not (math.isfinite(found) and math.isfinite(reference) and reference > 0):
        raise DigitiseError("amplitudes must be finite and the reference positive")
    return abs(found / reference - 1) * 100
