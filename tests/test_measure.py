import math

import numpy as np
import pytest

from duntone import measure

RATE = 4e6
SIZE = 65536
TONE = 163 * RATE / SIZE
TIME = np.arange(SIZE)


def tone_at(cycles, size=1.0, phase=0.0):
    return size * np.sin(2 * math.pi * cycles * TIME / SIZE + phase)


# KNOWN-FREQUENCY FIT

@pytest.mark.parametrize("phase", [0.3, -0.3, 2.5, -2.5])
def test_fit_returns_amplitude_phase_and_offset(phase):
    noise = 1e-3 * np.random.default_rng(7).standard_normal(SIZE)
    record = tone_at(163, 0.7, phase) + 0.1 + noise
    size, fitted, offset = measure.fit_sine(record, TONE, RATE)
    assert size == pytest.approx(0.7, rel=1e-4)
    assert fitted == pytest.approx(phase, abs=1e-4)
    assert offset == pytest.approx(0.1, abs=1e-4)


def test_fit_tells_cosine_from_sine():
    record = np.cos(2 * math.pi * TONE * TIME / RATE)
    size, phase, _ = measure.fit_sine(record, TONE, RATE)
    assert size == pytest.approx(1.0, rel=1e-9)
    assert phase == pytest.approx(math.pi / 2, abs=1e-9)


# FREQUENCY AND PHASE FIT

@pytest.mark.parametrize("frequency", [976.5625 * (1 + 15.8e-6), 1234.56, 200.3])
def test_frequency_fit(frequency):
    rate = 1e6
    time = np.arange(16384)
    noise = 1e-4 * np.random.default_rng(3).standard_normal(time.size)
    record = 1.2 * np.sin(2 * math.pi * frequency * time / rate - 0.4) - 0.05 + noise
    fitted, size, phase, offset = measure.fit_sine_frequency(record, rate)
    assert fitted == pytest.approx(frequency, rel=2e-7)
    assert size == pytest.approx(1.2, rel=1e-4)
    assert phase == pytest.approx(-0.4, abs=1e-4)
    assert offset == pytest.approx(-0.05, abs=1e-4)


def test_frequency_fit_sees_a_tenth_of_a_ppm():
    record = np.sin(2 * math.pi * TONE * (1 + 1e-7) * TIME / RATE)
    fitted, *_ = measure.fit_sine_frequency(record, RATE)
    assert (fitted - TONE) / TONE == pytest.approx(1e-7, abs=1e-9)


def test_frequency_fit_of_a_flat_record_fails():
    with pytest.raises(ValueError):
        measure.fit_sine_frequency(np.full(1024, 0.3), RATE)


def test_frequency_fit_of_half_a_cycle_fails():
    record = np.sin(2 * math.pi * 31.7 * np.arange(16384) / 1e6)
    with pytest.raises(ValueError):
        measure.fit_sine_frequency(record, 1e6)


# SNDR AND THD

def test_sndr_counts_in_band_error_only():
    record = tone_at(163) + 0.01 * tone_at(1000) + 0.5 * tone_at(3000) + 0.2
    assert measure.sndr(record, RATE, TONE, 100e3) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr(record, RATE, TONE, 200e3) == pytest.approx(
        -10 * math.log10(1e-4 + 0.25), abs=1e-6)


def test_sndr_applies_the_filter_weight():
    record = tone_at(163) + 0.01 * tone_at(1000)
    half_above_tone = lambda f: 1.0 if f < 20e3 else 0.5
    assert measure.sndr(record, RATE, TONE, 100e3, half_above_tone) == pytest.approx(
        40.0 + 20 * math.log10(2), abs=1e-6)


def test_sndr_of_white_noise():
    noise = 0.01 * np.random.default_rng(11).standard_normal(SIZE)
    expected = 10 * math.log10(0.5 / (1e-4 * 100e3 / (RATE / 2)))
    assert measure.sndr(tone_at(163) + noise, RATE, TONE, 100e3) == pytest.approx(expected, abs=0.3)


def test_thd_sums_harmonics_two_to_five():
    record = (tone_at(163) + 10 ** (-50 / 20) * tone_at(2 * 163, phase=1.0)
              + 10 ** (-56 / 20) * tone_at(5 * 163) + 0.1 * tone_at(6 * 163) + 0.1 * tone_at(400))
    assert measure.thd(record, RATE, TONE) == pytest.approx(
        10 * math.log10(1e-5 + 10 ** -5.6), abs=1e-6)


def test_thd_folds_harmonics_beyond_nyquist():
    cycles = 20001
    record = tone_at(cycles) + 1e-3 * tone_at(SIZE - 3 * cycles)
    assert measure.harmonic_bin(cycles, 3, SIZE) == SIZE - 3 * cycles
    assert measure.thd(record, RATE, cycles * RATE / SIZE) == pytest.approx(-60.0, abs=1e-6)


# AMPLITUDE DRIFT

@pytest.mark.parametrize("start, end", [(1.0, 1.01), (1.01, 1.0)])
def test_drift_in_both_directions(start, end):
    envelope = np.linspace(start, end, SIZE)
    drift = measure.amplitude_drift(envelope * tone_at(163), RATE, TONE, segments=8)
    assert drift == pytest.approx(0.01 * 7 / 8 / start, rel=0.02)


def test_steady_tone_has_no_drift():
    assert measure.amplitude_drift(tone_at(163), RATE, TONE) < 1e-9


# BAD INPUT

@pytest.mark.parametrize("record", [
    [],
    [0.1, 0.2, 0.3],
    np.where(TIME == 5, np.nan, np.sin(TIME * 0.01)),
    np.where(TIME == 5, np.inf, np.sin(TIME * 0.01)),
    ["a"] * 64,
    np.zeros((64, 2)),
    None,
])
def test_garbled_records_fail(record):
    for check in (lambda: measure.fit_sine(record, TONE, RATE),
                  lambda: measure.fit_sine_frequency(record, RATE),
                  lambda: measure.sndr(record, RATE, TONE, 100e3),
                  lambda: measure.thd(record, RATE, TONE)):
        with pytest.raises(ValueError):
            check()


def test_incoherent_record_fails():
    record = np.sin(2 * math.pi * 163.5 * TIME / SIZE)
    with pytest.raises(ValueError):
        measure.sndr(record, RATE, 163.5 * RATE / SIZE, 100e3)


@pytest.mark.parametrize("frequency, rate, band", [
    (TONE, RATE, 5e3), (0.0, RATE, 100e3), (-TONE, RATE, 100e3), (RATE, RATE, 100e3),
    (TONE, float("nan"), 100e3), (TONE, RATE, float("nan")), ("fast", RATE, 100e3),
])
def test_bad_settings_fail(frequency, rate, band):
    with pytest.raises(ValueError):
        measure.sndr(tone_at(163), rate, frequency, band)


def test_harmonics_on_the_tone_fail():
    with pytest.raises(ValueError):
        measure.thd(tone_at(163), RATE, TONE, harmonics=(1, 2))
    with pytest.raises(ValueError):
        measure.thd(tone_at(163), RATE, TONE, harmonics=())


# HARMONICS AT KNOWN FREQUENCIES

HELD_RATE = 1e6
HELD = np.arange(400)


def held_tone(harmonics, size=0.4, offset=0.9, phase=0.5):
    omega = 2 * math.pi * TONE / HELD_RATE
    record = size * np.sin(omega * HELD + phase) + offset
    for order, (amplitude, shift) in harmonics.items():
        record += amplitude * np.sin(order * omega * HELD + shift)
    return record


def test_harmonic_fit_reads_known_harmonics():
    record = held_tone({2: (4e-4, 0.3), 3: (1.26e-4, -1.0), 5: (4e-5, 2.0)})
    fitted = measure.fit_harmonics(record, TONE, HELD_RATE)
    assert fitted.amplitude == pytest.approx(0.4, rel=1e-9)
    assert fitted.offset == pytest.approx(0.9, abs=1e-12)
    assert fitted.hd_dbc(2) == pytest.approx(-60.0, abs=1e-6)
    assert fitted.hd_dbc(3) == pytest.approx(20 * math.log10(1.26e-4 / 0.4), abs=1e-6)
    assert fitted.hd_dbc(4) < -150
    expected = 10 * math.log10((4e-4 ** 2 + 1.26e-4 ** 2 + 4e-5 ** 2) / 0.4 ** 2)
    assert fitted.thd_dbc == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_harmonic_fit_keeps_each_order_apart(second, third):
    fitted = measure.fit_harmonics(held_tone({2: (second, 0.0), 3: (third, 0.0)}), TONE, HELD_RATE)
    assert fitted.harmonics[2] == pytest.approx(second, rel=1e-6)
    assert fitted.harmonics[3] == pytest.approx(third, rel=1e-6)


def test_sinad_counts_harmonics_and_noise():
    noise = 1e-3 * np.random.default_rng(11).standard_normal(HELD.size)
    record = held_tone({2: (1e-3, 0.0)}) + noise
    fitted = measure.fit_harmonics(record, TONE, HELD_RATE)
    expected = 10 * math.log10(0.08 / (0.5e-6 + 1e-6))
    assert fitted.sinad_db == pytest.approx(expected, abs=0.5)
    # the noise moves each fitted harmonic by about 7 % of 1 mV
    assert fitted.thd_dbc == pytest.approx(-52.0, abs=1.5)


def test_harmonic_fit_of_a_flat_record_fails():
    with pytest.raises(ValueError):
        measure.fit_harmonics(np.full(400, 0.9), TONE, HELD_RATE)


@pytest.mark.parametrize("record", [[], [0.1] * 8, [[0.1, 0.2]] * 40, ["x"] * 40,
                                    [0.1] * 39 + [float("nan")]])
def test_garbled_harmonic_records_fail(record):
    with pytest.raises(ValueError):
        measure.fit_harmonics(record, TONE, HELD_RATE)


@pytest.mark.parametrize("harmonics", [(), (1, 2), (2, 2), (2.5,)])
def test_bad_harmonic_orders_fail(harmonics):
    with pytest.raises(ValueError):
        measure.fit_harmonics(held_tone({}), TONE, HELD_RATE, harmonics)


def test_aliased_harmonics_fail():
    # at 4.5 times the tone's rate the fourth harmonic folds onto the fifth
    rate = TONE * 4.5
    record = np.sin(2 * math.pi * TONE * HELD / rate)
    with pytest.raises(ValueError):
        measure.fit_harmonics(record, TONE, rate)
