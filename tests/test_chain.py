import math
import pathlib

import numpy as np
import pytest

from duntone import chain, resonator
from duntone.records import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
CLOCK = 250e-9
STEP = 5e-9
VDD = 1.8
RESET = 1.1885e-6


def logic_record(clocks, bits, glitch_p2=False):
    """P1 high from 130 to 245 ns of each clock, and BIT moving 20 ns into P2.

    Bit k is the one that P1 of clock 5 + k reads, as after a reset released in P1 of clock 4.
    """
    time = np.arange(0, clocks * CLOCK, STEP)
    offset = time % CLOCK
    p1 = np.where((offset >= 130e-9) & (offset < 245e-9), VDD, 0.0)
    index = np.floor((time - 20e-9) / CLOCK).astype(int) - 5
    bit = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0) * VDD
    if glitch_p2:
        bit = np.where((offset >= 25e-9) & (offset < 115e-9), VDD - bit, bit)
    return time, bit.astype(float), p1


# BITSTREAM

def test_model_bits_are_the_recorded_product_bits():
    expected = (CASES / "product_bits.txt").read_text().strip()
    stages = resonator.RESET_STAGES
    assert "".join(str(bit) for bit in chain.model_bits(200)) == "0" * stages + expected[:-stages]


def test_model_bits_wait_for_the_synchroniser():
    _, levels, _ = resonator.run(resonator.product_setting(), 50)
    loop = [1 if level > 0 else 0 for level in levels]
    assert list(chain.model_bits(52)) == [0, 0] + loop
    assert list(chain.model_bits(51)) != [0] + loop


def test_model_bits_follow_the_setting():
    other = resonator.configure(resonator.FCLK, 20e3, 0.2)
    assert np.any(chain.model_bits(200, other) != chain.model_bits(200))


def test_a_clean_stream_reads_without_errors():
    bits = chain.model_bits(60)
    time, bit, p1 = logic_record(66, bits, glitch_p2=True)
    read, instants = chain.read_bits(time, bit, p1, VDD, RESET, 40e-9)
    assert instants[0] == pytest.approx(5 * CLOCK + 170e-9, abs=STEP)
    assert chain.bit_errors(read, bits) == 0


def test_flipped_bits_are_counted_exactly():
    bits = chain.model_bits(60)
    flipped = bits.copy()
    flipped[[0, 17, 59]] ^= 1
    time, bit, p1 = logic_record(66, flipped)
    read, _ = chain.read_bits(time, bit, p1, VDD, RESET, 40e-9)
    assert chain.bit_errors(read, bits) == 3


def test_reading_in_p2_or_one_clock_off_fails():
    bits = chain.model_bits(60)
    time, bit, p1 = logic_record(66, bits, glitch_p2=True)
    read, _ = chain.read_bits(time, bit, VDD - p1, VDD, RESET, 40e-9)
    assert chain.bit_errors(read, bits) > 40
    read, _ = chain.read_bits(time, bit, p1, VDD, RESET - CLOCK, 40e-9)
    assert chain.bit_errors(read, bits) > 10


def test_a_bit_between_the_rails_is_an_error():
    bits = chain.model_bits(60)
    time, bit, p1 = logic_record(66, bits)
    bit[(time > 8 * CLOCK) & (time < 9 * CLOCK)] = VDD / 2
    read, _ = chain.read_bits(time, bit, p1, VDD, RESET, 40e-9)
    assert read[3] == -1
    assert chain.bit_errors(read, bits) == 1


def test_short_or_garbled_logic_records_fail():
    bits = chain.model_bits(60)
    time, bit, p1 = logic_record(66, bits)
    read, _ = chain.read_bits(time, bit, p1, VDD, RESET, 40e-9)
    with pytest.raises(MeasurementError):
        chain.bit_errors(read, chain.model_bits(80))
    with pytest.raises(MeasurementError):
        chain.bit_errors(read, [])
    with pytest.raises(MeasurementError):
        chain.read_bits(time, bit[:-1], p1, VDD, RESET, 40e-9)
    broken = bit.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        chain.read_bits(time, broken, p1, VDD, RESET, 40e-9)
    with pytest.raises(MeasurementError):
        chain.read_bits(time, bit, np.zeros_like(p1), VDD, RESET, 40e-9)
    with pytest.raises(MeasurementError):
        chain.read_bits(time, bit, p1, VDD, RESET, 150e-9)


# START OF THE VALID TONE

def held_tone(errors):
    instants = RESET + 0.7e-6 + np.arange(200) * 1e-6
    tone = chain.tone_at(instants, 0.4, 0.3, 0.9, 9948.73, instants[100])
    return instants, tone, tone + errors


@pytest.mark.parametrize("first, second", [(0.3, 0.012), (0.012, 0.3)])
def test_start_follows_the_last_sample_outside(first, second):
    errors = np.zeros(200)
    errors[10] = first
    errors[37] = -second
    instants, tone, held = held_tone(errors)
    assert chain.settled_from(instants, held, tone, 0.008, instants[100]) == instants[38]


def test_start_of_a_decaying_error():
    instants, tone, _ = held_tone(0)
    held = tone + 0.5 * np.exp(-(instants - RESET) / 10e-6)
    start = chain.settled_from(instants, held, tone, 0.008, instants[100])
    first = math.ceil((10 * math.log(0.5 / 0.008) - 0.7) - 1e-9)
    assert start == pytest.approx(instants[first])
    assert chain.settled_from(instants, held, tone, 0.004, instants[100]) > start + 5e-6


def test_a_clean_tone_is_valid_from_its_first_sample():
    instants, tone, held = held_tone(np.full(200, 0.005))
    assert chain.settled_from(instants, held, tone, 0.008, instants[100]) == instants[0]


def test_no_start_when_the_fit_window_is_not_settled():
    errors = np.zeros(200)
    errors[150] = 0.02
    instants, tone, held = held_tone(errors)
    with pytest.raises(MeasurementError):
        chain.settled_from(instants, held, tone, 0.008, instants[100])
    errors[150] = 0
    errors[100] = -0.02
    instants, tone, held = held_tone(errors)
    with pytest.raises(MeasurementError):
        chain.settled_from(instants, held, tone, 0.008, instants[100])


def test_start_refuses_garbled_samples():
    instants, tone, held = held_tone(0)
    with pytest.raises(MeasurementError):
        chain.settled_from(instants, held[:-1], tone, 0.008, instants[100])
    broken = held.copy()
    broken[5] = np.inf
    with pytest.raises(MeasurementError):
        chain.settled_from(instants, broken, tone, 0.008, instants[100])
    with pytest.raises(MeasurementError):
        chain.settled_from(instants[::-1], held, tone, 0.008, instants[100])
    with pytest.raises(MeasurementError):
        chain.settled_from(instants, held, tone, 0, instants[100])


# CLOCK FEEDTHROUGH

def ripple_record(sizes):
    """A ramp with a 4 MHz cosine centred in each 500 ns window, of the given peak sizes."""
    time = np.arange(0, len(sizes) * 1e-6 + 1e-6, 2e-9)
    starts = 0.25e-6 + np.arange(len(sizes)) * 1e-6
    ends = starts + 500e-9
    values = 0.9 + 2e3 * time
    for start, size in zip(starts, sizes):
        inside = (time > start - 20e-9) & (time < start + 520e-9)
        values[inside] += size * np.cos(2 * math.pi * 4e6 * (time[inside] - start - 250e-9))
    return time, values, starts, ends


def test_ripple_of_a_known_cosine_without_its_ramp():
    time, values, starts, ends = ripple_record([0.002, 0.005])
    ripple = chain.window_ripple(time, values, starts, ends)
    assert ripple == pytest.approx([0.004, 0.010], rel=1e-2)


@pytest.mark.parametrize("sizes", [[0.001, 0.001, 0.006, 0.002, 0.001],
                                   [0.006, 0.001, 0.001, 0.002, 0.001],
                                   [0.001, 0.002, 0.001, 0.001, 0.006]])
def test_ripple_worst_and_median_in_any_order(sizes):
    time, values, starts, ends = ripple_record(sizes)
    ripple = chain.window_ripple(time, values, starts, ends)
    assert ripple.max() == pytest.approx(0.012, rel=1e-2)
    assert np.median(ripple) == pytest.approx(0.002, rel=1e-2)


def test_ripple_ignores_what_happens_outside_the_windows():
    time, values, starts, ends = ripple_record([0.002, 0.002])
    values[(time > 0.9e-6) & (time < 1.1e-6)] += 0.1
    assert chain.window_ripple(time, values, starts, ends).max() == pytest.approx(0.004, rel=1e-2)


def test_low_windows_of_a_track_signal():
    time = np.arange(0, 3.2e-6, 10e-9)
    track = np.where((time % 1e-6) < 0.5e-6, VDD, 0.0)
    starts, ends = chain.low_windows(time, track, VDD / 2)
    assert starts == pytest.approx([0.495e-6, 1.495e-6, 2.495e-6], abs=1e-12)
    assert ends == pytest.approx([0.995e-6, 1.995e-6, 2.995e-6], abs=1e-12)


def test_ripple_refuses_garbled_windows():
    time, values, starts, ends = ripple_record([0.002, 0.002])
    with pytest.raises(MeasurementError):
        chain.window_ripple(time, values, starts, ends[:1])
    with pytest.raises(MeasurementError):
        chain.window_ripple(time, values, [], [])
    with pytest.raises(MeasurementError):
        chain.window_ripple(time, values, starts, starts + 5e-9)
    with pytest.raises(MeasurementError):
        chain.window_ripple(time, values, starts + 2e-6, ends + 2e-6)
    broken = values.copy()
    broken[300] = np.nan
    with pytest.raises(MeasurementError):
        chain.window_ripple(time, broken, starts, ends)


def test_hold_ripple_takes_the_holds_after_its_start():
    time, values, starts, ends = ripple_record([0.002, 0.005])
    track = np.full(time.size, VDD)
    for start, end in zip(starts, ends):
        track[(time >= start) & (time < end)] = 0.0
    assert chain.hold_ripple(time, values, track, VDD, 0.0) == pytest.approx([0.004, 0.010], rel=1e-2)
    assert chain.hold_ripple(time, values, track, VDD, starts[1] - 10e-9) == pytest.approx([0.010], rel=1e-2)
