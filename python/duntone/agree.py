"""Held tone of the transistor chain and of the filter model, fitted alike."""
import math

import numpy as np

from duntone import measure, records
from duntone.records import MeasurementError

HELD_SHARE = 0.9              # of the holds that a window of whole converter periods holds
CHAIN_COLUMNS = ("time", "v(adc)", "v(track)", "v(xdut.v2)", "v(xdut.p1)")
SPACING_TOLERANCE = 5e-9     # seconds that the P1 phases may stray from an even spacing


def read_chain(path, stop, tolerance=1e-9):
    """Columns of the chain's tone record, which must run to the deck's stop time."""
    try:
        data = records.read_wrdata(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the chain record {path}: {error}") from None
    missing = [name for name in CHAIN_COLUMNS if name not in data]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if abs(data["time"][-1] - stop) > tolerance:
        raise MeasurementError(f"{path} ends at {data['time'][-1]:.6e} s, not at {stop:.6e} s")
    return data


def _window(first, last):
    if not (isinstance(first, (int, np.integer)) and isinstance(last, (int, np.integer))
            and 0 <= first < last):
        raise MeasurementError(f"clocks {first!r} to {last!r} are not a window after reset")
    return int(first), int(last)


def chain_held(data, vdd, reset, delay, clock, first, last):
    """Samples that the converter holds from clock first to clock last after reset, read a delay
    into each hold."""
    first, last = _window(first, last)
    time = data["time"]
    stop = time[-1]
    if reset + (last - 1) * clock > stop:
        raise MeasurementError(f"clock {last} after reset lies beyond the record's end")
    holds = records.falling_edges(time, data["v(track)"], vdd / 2)
    holds = holds[(holds >= reset) & (holds + delay <= stop)]
    if holds.size == 0:
        raise MeasurementError("the converter never holds after reset")
    held, _ = records.held_samples(time, data["v(adc)"], holds, delay)
    inside = (holds >= reset + first * clock) & (holds < reset + last * clock)
    return held[inside]


def model_held(record, clocks, first, last):
    """What the model's converter holds from clock first to clock last of its record."""
    first, last = _window(first, last)
    missing = [name for name in ("hold", "held") if name not in record]
    if missing:
        raise MeasurementError(f"the model record lacks {', '.join(missing)}")
    hold = np.asarray(record["hold"], dtype=float)
    held = np.asarray(record["held"], dtype=float)
    if hold.shape != (clocks,) or held.shape != (clocks,):
        raise MeasurementError(f"the model record holds {hold.shape[0]} clocks, not {clocks}")
    if last > clocks:
        raise MeasurementError(f"clock {last} lies beyond the model record of {clocks} clocks")
    if not (np.all(np.isfinite(held)) and np.all(np.isin(hold, (0, 1)))):
        raise MeasurementError("the model record holds values that are not finite or flags not 0 or 1")
    rows = np.arange(clocks)
    return held[(rows >= first) & (rows < last) & (hold > 0)]


def chain_v2(data, vdd, reset, lead, clock, first, last):
    """V2 a lead before each P1 ends, from clock first to clock last after reset.

    Every clock of the window must give one reading, evenly spaced, since the harmonics are
    fitted at the clock rate.
    """
    first, last = _window(first, last)
    time = data["time"]
    if reset + last * clock > time[-1] + SPACING_TOLERANCE:
        raise MeasurementError(f"clock {last} after reset lies beyond the record's end")
    ends = records.falling_edges(time, data["v(xdut.p1)"], vdd / 2) - lead
    ends = ends[(ends >= reset + first * clock) & (ends < reset + last * clock)]
    if ends.size != last - first or (ends.size > 1 and np.ptp(np.diff(ends)) > SPACING_TOLERANCE):
        raise MeasurementError(f"{ends.size} P1 phases, not {last - first} evenly spaced, in clocks "
                               f"{first} to {last}")
    return np.interp(ends, time, data["v(xdut.v2)"])


def model_v2(record, clocks, first, last):
    """The model's V2 from clock first to clock last of its record, one value a clock."""
    first, last = _window(first, last)
    if "v2" not in record:
        raise MeasurementError("the model record lacks v2")
    v2 = np.asarray(record["v2"], dtype=float)
    if v2.shape != (clocks,):
        raise MeasurementError(f"the model record holds {v2.shape[0]} clocks, not {clocks}")
    if last > clocks:
        raise MeasurementError(f"clock {last} lies beyond the model record of {clocks} clocks")
    if not np.all(np.isfinite(v2)):
        raise MeasurementError("the model's V2 holds values that are not finite")
    return v2[first:last]


def _enough(samples, minimum):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < minimum:
        raise MeasurementError(f"only {samples.size} held samples in the fit window, fewer than {minimum}")
    return samples


def fit_held(samples, frequency, rate, minimum):
    """Amplitude, phase and offset of held samples at the known tone frequency."""
    return measure.fit_sine(_enough(samples, minimum), frequency, rate)


def held_harmonics(samples, frequency, rate, minimum):
    """DC, tone and harmonics 2 to 5 of held samples, each fitted at its known frequency."""
    return measure.fit_harmonics(_enough(samples, minimum), frequency, rate)


def minimum_held(first, last, period=4):
    """Holds that a window must give at the least, HELD_SHARE of one every period clocks."""
    first, last = _window(first, last)
    return math.ceil(HELD_SHARE * (last - first) / period)


def _checked(name, value, positive):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)
            and (value > 0 or not positive)):
        kind = "a positive number" if positive else "a finite number"
        raise MeasurementError(f"the {name} {value!r} is not {kind}")
    return float(value)


def difference_pct(model_amplitude, chain_amplitude):
    """|model - chain| / chain, in percent."""
    model_amplitude = _checked("model amplitude", model_amplitude, True)
    chain_amplitude = _checked("chain amplitude", chain_amplitude, True)
    return abs(model_amplitude - chain_amplitude) / chain_amplitude * 100


def thd_difference_db(model_thd, chain_thd):
    """Model's THD less the chain's, in dB, so a model kinder than the transistors reads negative."""
    return _checked("model THD", model_thd, False) - _checked("chain THD", chain_thd, False)
