import math

import numpy as np
from scipy.optimize import minimize_scalar

from duntone.records import fit_tones

MINIMUM_SAMPLES = 16


def _record(samples, minimum=MINIMUM_SAMPLES):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record is not numeric: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, got shape {record.shape}")
    if record.size < minimum:
        raise ValueError(f"record of {record.size} samples is shorter than {minimum}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinite samples")
    return record


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)
            and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _tone(frequency, rate):
    frequency = _positive("frequency", frequency)
    rate = _positive("rate", rate)
    if frequency >= rate / 2:
        raise ValueError(f"frequency {frequency} is not below half the rate {rate}")
    return frequency, rate


def _solve(record, omega, time):
    basis = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    coefficients, residual, _, _ = np.linalg.lstsq(basis, record, rcond=None)
    error = record - basis @ coefficients
    return coefficients, float(error @ error)


def _polar(sine, cosine):
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


# KNOWN-FREQUENCY FIT

def fit_sine(samples, frequency, rate):
    """Amplitude, phase (radians) and offset of x(n) = A sin(2 pi f n / rate + phase) + offset."""
    record = _record(samples)
    frequency, rate = _tone(frequency, rate)
    time = np.arange(record.size, dtype=float)
    (sine, cosine, offset), _ = _solve(record, 2 * math.pi * frequency / rate, time)
    size, phase = _polar(sine, cosine)
    return size, phase, offset


# HARMONICS AT KNOWN FREQUENCIES

class Harmonics:
    """DC, tone and harmonics fitted together, with THD and SINAD of the record."""

    def __init__(self, amplitude, phase, offset, harmonics, sinad_db):
        self.amplitude = amplitude
        self.phase = phase
        self.offset = offset
        self.harmonics = harmonics  # order: amplitude
        self.sinad_db = sinad_db

    def hd_dbc(self, order):
        size = self.harmonics[order]
        return 20 * math.log10(size / self.amplitude) if size > 0 else -math.inf

    @property
    def thd_dbc(self):
        total = sum(size * size for size in self.harmonics.values())
        return 10 * math.log10(total / self.amplitude ** 2) if total > 0 else -math.inf


def fit_harmonics(samples, frequency, rate, harmonics=(2, 3, 4, 5)):
    """Least-squares fit of DC, the tone and its harmonics, each at its known frequency.

    The record need not hold whole cycles. A harmonic that aliases onto DC, the tone or
    another harmonic can not be told apart, so it raises. SINAD takes everything but DC
    and the fitted tone as noise and distortion, over the whole band of the record.
    """
    record = _record(samples)
    frequency, rate = _tone(frequency, rate)
    orders = tuple(harmonics)
    if not orders or any(int(order) != order or order < 2 for order in orders):
        raise ValueError(f"harmonics {orders} must be whole orders of 2 or more")
    if len(set(orders)) != len(orders):
        raise ValueError(f"harmonics {orders} repeat an order")
    folded = [abs(((order * frequency + rate / 2) % rate) - rate / 2) for order in (1, *orders)]
    spacing = rate / record.size
    for index, value in enumerate(folded):
        if value < spacing or rate / 2 - value < spacing:
            raise ValueError(f"order {(1, *orders)[index]} falls on DC or on half the rate")
        if any(abs(value - other) < spacing for other in folded[:index]):
            raise ValueError(f"order {(1, *orders)[index]} aliases onto a lower order")

    fitted, offset = fit_tones(record, [order * frequency for order in (1, *orders)], rate)
    (amplitude, phase), *rest = fitted
    if amplitude <= 1e-12 * (np.abs(record).max() + 1e-300):
        raise ValueError("record holds no tone")
    sizes = {order: size for order, (size, _) in zip(orders, rest)}

    time = np.arange(record.size, dtype=float)
    error = record - offset - amplitude * np.sin(2 * math.pi * frequency / rate * time + phase)
    power = float(error @ error) / record.size
    sinad = 10 * math.log10(amplitude ** 2 / 2 / power) if power > 0 else math.inf
    return Harmonics(amplitude, phase, offset, sizes, sinad)


# FREQUENCY AND PHASE FIT

def fit_sine_frequency(samples, rate, iterations=8):
    """Frequency, amplitude, phase (radians) and offset, with the frequency fitted too.

    The search starts from the largest FFT bin and refines the frequency by Gauss-Newton
    about the middle of the record, where amplitude and frequency are least correlated.
    """
    record = _record(samples)
    rate = _positive("rate", rate)
    size = record.size
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * np.hanning(size)))
    spectrum[0] = 0
    peak = int(np.argmax(spectrum))
    if spectrum[peak] <= 1e-9 * np.abs(record).sum():
        raise ValueError("record holds no tone")
    if peak < 2:
        raise ValueError("record holds fewer than two tone cycles")

    middle = (size - 1) / 2
    time = np.arange(size, dtype=float) - middle
    step = 2 * math.pi / size
    search = minimize_scalar(lambda omega: _solve(record, omega, time)[1],
                             bounds=(max(step * (peak - 1), step / 4), step * (peak + 1)),
                             method="bounded", options={"xatol": step * 1e-9})
    omega = float(search.x)

    for _ in range(iterations):
        (sine, cosine, offset), _ = _solve(record, omega, time)
        basis = np.column_stack((
            np.sin(omega * time), np.cos(omega * time), np.ones_like(time),
            time * (sine * np.cos(omega * time) - cosine * np.sin(omega * time))))
        model = basis[:, :3] @ np.array([sine, cosine, offset])
        delta, *_ = np.linalg.lstsq(basis, record - model, rcond=None)
        omega += delta[3]
        if abs(delta[3]) < 1e-15 * omega:
            break

    (sine, cosine, offset), _ = _solve(record, omega, time)
    amplitude, phase = _polar(sine, cosine)
    phase = _wrap(phase - omega * middle)
    return omega * rate / (2 * math.pi), amplitude, phase, offset


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# COHERENT SPECTRUM

def _coherent_spectrum(samples, rate, frequency, weight):
    record = _record(samples)
    frequency, rate = _tone(frequency, rate)
    size = record.size
    cycles = frequency * size / rate
    tone_bin = int(round(cycles))
    if tone_bin < 1 or abs(cycles - tone_bin) > 1e-6:
        raise ValueError(f"record holds {cycles} tone cycles, not a whole number")
    power = np.abs(np.fft.rfft(record)) ** 2
    if weight is not None:
        frequencies = np.arange(power.size) * rate / size
        gain = np.abs(np.asarray([weight(f) for f in frequencies], dtype=complex))
        power = power * gain ** 2
    return power, tone_bin, size


def sndr(samples, rate, frequency, band, weight=None):
    """Signal to noise and distortion in dB over 0 to band, from a coherent record.

    The DC bin is left out as offset. weight, when given, is a filter response H(f) applied
    to the spectrum first.
    """
    band = _positive("band", band)
    power, tone_bin, size = _coherent_spectrum(samples, rate, frequency, weight)
    last = int(math.floor(band * size / _positive("rate", rate) + 1e-9))
    if last < tone_bin:
        raise ValueError(f"band {band} does not hold the tone")
    last = min(last, power.size - 1)
    signal = power[tone_bin]
    rest = power[1:last + 1].sum() - signal
    if signal <= 0:
        raise ValueError("record holds no tone")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def harmonic_bin(tone_bin, order, size):
    """Bin of a harmonic after folding about the Nyquist frequency."""
    folded = (tone_bin * order) % size
    return min(folded, size - folded)


def thd(samples, rate, frequency, harmonics=(2, 3, 4, 5), weight=None):
    """Power of the harmonics against the tone, in dBc, from a coherent record."""
    power, tone_bin, size = _coherent_spectrum(samples, rate, frequency, weight)
    if not harmonics:
        raise ValueError("no harmonics asked for")
    signal = power[tone_bin]
    if signal <= 0:
        raise ValueError("record holds no tone")
    bins = [harmonic_bin(tone_bin, order, size) for order in harmonics]
    if any(order < 2 for order in harmonics) or tone_bin in bins or 0 in bins:
        raise ValueError(f"harmonics {harmonics} fall on the tone or on DC")
    total = sum(power[index] for index in bins)
    if total <= 0:
        return -math.inf
    return 10 * math.log10(total / signal)


# AMPLITUDE DRIFT

def amplitude_drift(samples, rate, frequency, segments=8):
    """Largest spread of the fitted amplitude between equal segments, relative to the first."""
    record = _record(samples, MINIMUM_SAMPLES * segments)
    if segments < 2:
        raise ValueError("drift needs two segments or more")
    length = record.size // segments
    sizes = []
    for index in range(segments):
        part = record[index * length:(index + 1) * length]
        sizes.append(fit_sine(part, frequency, rate)[0])
    if sizes[0] == 0:
        raise ValueError("record holds no tone")
    return (max(sizes) - min(sizes)) / sizes[0]
