"""Held tone of the transistor chain and of the filter model, fitted alike."""
import math

import numpy as np

from duntone import measure, records
from duntone.records import MeasurementError

MINIMUM_HELD = 90             # of the 100 that a 400-clock window holds, as in the tone bench
CHAIN_COLUMNS = ("time", "v(adc)", "v(track)")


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


def chain_held(data, vdd, reset, delay, fit_clocks, clock):
    """Samples that the converter holds after reset, read a delay into each hold, in the last clocks."""
    time = data["time"]
    stop = time[-1]
    holds = records.falling_edges(time, data["v(track)"], vdd / 2)
    holds = holds[(holds >= reset) & (holds + delay <= stop)]
    if holds.size == 0:
        raise MeasurementError("the converter never holds after reset")
    held, _ = records.held_samples(time, data["v(adc)"], holds, delay)
    return held[holds >= stop - fit_clocks * clock]


def model_held(record, clocks, fit_clocks):
    """What the model's converter holds in the last clocks of a record of the given length."""
    missing = [name for name in ("hold", "held") if name not in record]
    if missing:
        raise MeasurementError(f"the model record lacks {', '.join(missing)}")
    hold = np.asarray(record["hold"], dtype=float)
    held = np.asarray(record["held"], dtype=float)
    if hold.shape != (clocks,) or held.shape != (clocks,):
        raise MeasurementError(f"the model record holds {hold.shape[0]} clocks, not {clocks}")
    if not (np.all(np.isfinite(held)) and np.all(np.isin(hold, (0, 1)))):
        raise MeasurementError("the model record holds values that are not finite or flags not 0 or 1")
    last = np.arange(clocks) >= clocks - fit_clocks
    return held[last & (hold > 0)]


def fit_held(samples, frequency, rate, minimum=MINIMUM_HELD):
    """Amplitude, phase and offset of held samples at the known tone frequency."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < minimum:
        raise MeasurementError(f"only {samples.size} held samples in the fit window, fewer than {minimum}")
    return measure.fit_sine(samples, frequency, rate)


def difference_pct(model_amplitude, chain_amplitude):
    """|model - chain| / chain, in percent."""
    for name, value in (("model", model_amplitude), ("chain", chain_amplitude)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} amplitude {value!r} is not a positive number")
    return abs(model_amplitude - chain_amplitude) / chain_amplitude * 100
