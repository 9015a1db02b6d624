"""Reading transient records written by the benches, and the figures taken from them."""
import math

import numpy as np


class MeasurementError(ValueError):
    """A record that a figure cannot be taken from."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header with a time column")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1] if rows.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: NaN or infinite values")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(header)}


def resample(time, values, start, stop, rate):
    """Values on a uniform grid from start to stop (stop excluded)."""
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} s lies outside the record {time[0]}..{time[-1]} s")
    count = int(round((stop - start) * rate))
    grid = start + np.arange(count) / rate
    return np.interp(grid, time, values)


def _crossings(time, values, threshold, rising):
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    """Times at which values cross the threshold going down, interpolated."""
    return _crossings(time, values, threshold, rising=False)


def rising_edges(time, values, threshold):
    """Times at which values cross the threshold going up, interpolated."""
    return _crossings(time, values, threshold, rising=True)


def held_samples(time, values, hold_starts, delay):
    """Values a converter holds, read a fixed delay after each hold starts."""
    instants = np.asarray(hold_starts) + delay
    if instants.size == 0 or instants[-1] > time[-1]:
        raise ValueError("no complete hold window in the record")
    return np.interp(instants, time, values), instants


def fit_tones(samples, frequencies, rate, trend=False):
    """Joint least-squares fit of sines at the given frequencies plus an offset.

    Returns the amplitude and phase (radians, of A sin(2 pi f n / rate + phase)) of each
    frequency and the offset. A joint fit keeps a strong tone from leaking into a weak one
    when the record holds no whole number of cycles of both. With trend, a straight line is
    fitted as well, for a record that still drifts slowly.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 2 * len(frequencies) + 2 + trend:
        raise ValueError("record too short for the fit")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinite samples")
    n = np.arange(record.size, dtype=float)
    columns = []
    for frequency in frequencies:
        if not 0 < frequency < rate / 2:
            raise ValueError(f"frequency {frequency} outside 0..{rate / 2}")
        omega = 2 * math.pi * frequency / rate
        columns += [np.sin(omega * n), np.cos(omega * n)]
    sines = len(columns)
    columns.append(np.ones_like(n))
    if trend:
        columns.append(n / record.size - 0.5)
    coefficients, _, _, _ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    tones = [(math.hypot(s, c), math.atan2(c, s))
             for s, c in zip(coefficients[0:sines:2], coefficients[1:sines:2])]
    return tones, float(coefficients[sines])


def block_means(samples, length):
    """Means of consecutive blocks of the given length, which must divide the record."""
    record = np.asarray(samples, dtype=float)
    if length < 1 or record.ndim != 1 or record.size < length or record.size % length:
        raise ValueError(f"a record of {record.size} samples does not split into blocks of {length}")
    return record.reshape(-1, length).mean(axis=1)


def read_pairs(path, names, minimum=2):
    """Columns of an ngspice wrdata file without a header: a time and a value column per name."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    if rows.shape[0] < minimum or rows.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has shape {rows.shape}, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}
