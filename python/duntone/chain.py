import numpy as np

from duntone import resonator
from duntone.records import MeasurementError, falling_edges, rising_edges


def _column(values, size, name):
    column = np.asarray(values, dtype=float)
    if column.ndim != 1 or column.size != size:
        raise MeasurementError(f"{name} has shape {column.shape}, expected ({size},)")
    if not np.all(np.isfinite(column)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return column


def _time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasurementError("time is not a finite record of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time


def low_windows(time, values, threshold):
    """Start and end of every complete low window of a logic signal."""
    time = _time(time)
    values = _column(values, time.size, "signal")
    falls = falling_edges(time, values, threshold)
    rises = rising_edges(time, values, threshold)
    starts = []
    ends = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            starts.append(fall)
            ends.append(later[0])
    return np.array(starts), np.array(ends)


# BITSTREAM

def model_bits(count, setting=None):
    """BIT after each of the first CKL edges that follow the release of reset, 1 for the +2 level.

    The reset synchroniser holds the loop for RESET_STAGES edges, so the stream starts with
    that many zeros before the loop's first bit.
    """
    if count < 1:
        raise ValueError(f"bit count {count} must be positive")
    model = resonator.Resonator(setting or resonator.product_setting())
    bits = []
    for _ in range(count):
        model.clock()
        bits.append(model.bit)
    return np.array(bits)


def read_bits(time, bit, phase, vdd, after, delay, margin=0.2):
    """BIT read a fixed delay after each rise of a clock phase that follows the time after.

    A level within margin of neither rail reads as -1, so it never matches a bit. A read
    that does not land well inside the phase's high level means the timing is not what the
    bench assumes, and raises.
    """
    time = _time(time)
    bit = _column(bit, time.size, "BIT")
    phase = _column(phase, time.size, "clock phase")
    if not vdd > 0 or not delay > 0:
        raise MeasurementError(f"vdd {vdd} and delay {delay} must be positive")

    rises = rising_edges(time, phase, vdd / 2)
    instants = rises[rises > after] + delay
    instants = instants[instants <= time[-1]]
    if instants.size == 0:
        raise MeasurementError("no clock phase to read BIT in")
    if np.any(np.interp(instants, time, phase) < (1 - margin) * vdd):
        raise MeasurementError(f"a read {delay * 1e9:.0f} ns after the phase rises misses its high level")

    levels = np.interp(instants, time, bit) / vdd
    bits = np.where(levels > 1 - margin, 1, np.where(levels < margin, 0, -1))
    return bits, instants


def bit_errors(read, expected):
    """Bits read that differ from the expected ones, over the whole expected stream."""
    read = np.asarray(read)
    expected = np.asarray(expected)
    if expected.size == 0:
        raise MeasurementError("no expected bits")
    if read.size < expected.size:
        raise MeasurementError(f"{read.size} bits read for {expected.size} expected")
    return int(np.count_nonzero(read[:expected.size] != expected))


# START OF THE VALID TONE

def tone_at(instants, amplitude, phase, offset, frequency, origin):
    """A fitted tone A sin(2 pi f (t - origin) + phase) + offset at the given instants."""
    return offset + amplitude * np.sin(2 * np.pi * frequency * (np.asarray(instants) - origin) + phase)


def settled_from(instants, values, expected, limit, fit_start):
    """Instant of the first sample after which every sample lies within limit of expected.

    A sample outside the limit at or after fit_start means that the tone has not settled
    before the fit, so no start time can be given and this raises.
    """
    instants = _time(instants)
    values = _column(values, instants.size, "held samples")
    expected = _column(expected, instants.size, "fitted tone")
    if not limit > 0:
        raise MeasurementError(f"limit {limit} must be positive")
    if instants[-1] < fit_start:
        raise MeasurementError("no held sample in the fit window")

    outside = np.nonzero(np.abs(values - expected) > limit)[0]
    if outside.size == 0:
        return instants[0]
    last = outside[-1]
    if instants[last] >= fit_start:
        raise MeasurementError(
            f"a held sample at {instants[last] * 1e6:.3f} us in the fit window lies outside the limit,"
            " so the tone is not valid within the run")
    return instants[last + 1]


# CLOCK FEEDTHROUGH
HOLD_GUARD = 20e-9  # off each end of a hold, where the track switch moves


def window_ripple(time, values, starts, ends, step=1e-9):
    """Peak to peak of values in each window after a least-squares straight line is taken out."""
    time = _time(time)
    values = _column(values, time.size, "signal")
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.size == 0 or starts.shape != ends.shape:
        raise MeasurementError("no windows, or unequal numbers of starts and ends")
    ripple = []
    for start, end in zip(starts, ends):
        if start < time[0] or end > time[-1] or end - start < 16 * step:
            raise MeasurementError(f"window {start}..{end} s is short or outside the record")
        grid = np.arange(start, end, step)
        window = np.interp(grid, time, values)
        line = np.polyval(np.polyfit(grid - start, window, 1), grid - start)
        residual = window - line
        ripple.append(residual.max() - residual.min())
    return np.array(ripple)


def hold_ripple(time, values, track, vdd, after, guard=HOLD_GUARD):
    """window_ripple over each hold of the converter that starts at or after after, less guard
    at each end."""
    starts, ends = low_windows(time, track, vdd / 2)
    inside = starts >= after
    return window_ripple(time, values, starts[inside] + guard, ends[inside] - guard)
