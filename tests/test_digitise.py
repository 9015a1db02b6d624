import math

import numpy as np
import pytest

from duntone import design, digitise
from duntone.digitise import DigitiseError

VREFP, VREFN, VCM = 1.3, 0.5, 0.9
STEP = 2 * (VREFP - VREFN) / digitise.PATTERN_BITS   # AIN-referred, 1.5625 mV


def window(amplitude=0.39, offset=VCM, harmonics=(), start=0):
    """AIN at the first WINDOW decisions of a record, with harmonics as (order, dBc, phase)."""
    n = np.arange(start, start + digitise.WINDOW)
    phase = 2 * math.pi * design.F0 / digitise.SAMPLE_RATE * n
    ain = offset + amplitude * np.sin(phase + 0.3)
    for order, dbc, shift in harmonics:
        ain += amplitude * 10 ** (dbc / 20) * np.sin(order * (phase + 0.3) + shift)
    return ain


# LEVELS AND THRESHOLDS

def test_levels_in_use_span_the_tone_with_half_gain():
    assert digitise.threshold(256, VREFP, VREFN, VCM) == pytest.approx(0.5, abs=1e-12)
    assert digitise.threshold(512, VREFP, VREFN, VCM) == pytest.approx(VCM, abs=1e-12)
    assert digitise.threshold(768, VREFP, VREFN, VCM) == pytest.approx(1.3, abs=1e-12)
    step = digitise.threshold(513, VREFP, VREFN, VCM) - digitise.threshold(512, VREFP, VREFN, VCM)
    assert step == pytest.approx(STEP, rel=1e-9)


def test_dc_level_of_a_pattern():
    assert digitise.dc_level(0, VREFP, VREFN) == pytest.approx(VREFN)
    assert digitise.dc_level(1024, VREFP, VREFN) == pytest.approx(VREFP)
    assert digitise.dc_level(256, VREFP, VREFN) == pytest.approx(0.7)


def test_level_sets():
    assert digitise.levels(512) == list(range(256, 768))
    assert digitise.levels(3, 300, 100) == [300, 400, 500]
    for count, first, stride in ((1, 256, 1), (514, 256, 1), (2, 200, 1), (258, 256, 2), (2, 256, 0)):
        with pytest.raises(DigitiseError):
            digitise.levels(count, first, stride)


@pytest.mark.parametrize("k", [-1, 1025, 3.5, "512"])
def test_a_bad_level_fails(k):
    with pytest.raises(DigitiseError):
        digitise.dc_level(k, VREFP, VREFN)


# COUNTS AND VALUES

def test_a_known_ramp_is_read_back_to_half_a_step():
    edges = [digitise.threshold(k, VREFP, VREFN, VCM) for k in digitise.levels(512)]
    ain = np.linspace(edges[0] + 0.1 * STEP, edges[-1] - 0.1 * STEP, 2000)
    found = digitise.values(digitise.counts(digitise.decide(ain, edges)), edges)
    assert np.max(np.abs(found - ain)) <= 0.5 * STEP + 1e-12
    assert np.mean(found - ain) == pytest.approx(0, abs=0.05 * STEP)


def test_counts_are_the_levels_below_each_sample():
    decisions = [[1, 0, 1, 0] * 4, [1, 0, 0, 0] * 4, [1, 1, 1, 0] * 4]
    assert list(digitise.counts(decisions)[:4]) == [3, 1, 2, 0]


@pytest.mark.parametrize("decisions", [
    [[0, 1] * 8],                           # one level
    [[0, 2] * 8, [0, 1] * 8],               # not a decision
    [[0, 1] * 4, [0, 1] * 4],               # too few samples
    [[0.5] * 16, [1] * 16],
])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(DigitiseError):
        digitise.counts(decisions)


def test_samples_outside_the_levels_fail():
    edges = [digitise.threshold(k, VREFP, VREFN, VCM) for k in digitise.levels(512)]
    with pytest.raises(DigitiseError, match="outside"):
        digitise.digitise(window(amplitude=0.41), digitise.levels(512), VREFP, VREFN, VCM)
    with pytest.raises(DigitiseError, match="evenly"):
        digitise.values(np.array([1, 2, 3]), [edges[0], edges[1], edges[3]])
    with pytest.raises(DigitiseError, match="rise"):
        digitise.values(np.array([1, 2, 3]), edges[::-1])


# TONE

def test_the_window_gives_the_tone_amplitude():
    found = digitise.tone(digitise.digitise(window(), digitise.levels(512), VREFP, VREFN, VCM))
    assert found.amplitude_v == pytest.approx(0.39, rel=2e-4)
    assert found.offset_v == pytest.approx(VCM, abs=0.1 * STEP)
    assert found.thd_dbc < -75


def test_every_second_level_halves_the_resolution_and_keeps_the_amplitude():
    found = digitise.tone(digitise.digitise(window(), digitise.levels(256, 256, 2), VREFP, VREFN, VCM))
    assert found.amplitude_v == pytest.approx(0.39, rel=5e-4)


def test_an_offset_moves_the_dc_and_not_the_amplitude():
    found = digitise.tone(digitise.digitise(window(), digitise.levels(512), VREFP, VREFN, VCM, offset=3e-3))
    assert found.offset_v == pytest.approx(VCM - 3e-3, abs=0.1 * STEP)
    assert found.amplitude_v == pytest.approx(0.39, rel=2e-4)


@pytest.mark.parametrize("second, third", [(-50, -60), (-60, -50)])
def test_harmonics_are_read_in_either_order(second, third):
    ain = window(harmonics=((2, second, 0.7), (3, third, -1.1)))
    found = digitise.tone(digitise.digitise(ain, digitise.levels(512), VREFP, VREFN, VCM))
    assert found.harmonics_dbc[2] == pytest.approx(second, abs=0.5)
    assert found.harmonics_dbc[3] == pytest.approx(third, abs=0.5)
    expected = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert found.thd_dbc == pytest.approx(expected, abs=0.5)


def test_amplitude_error():
    assert digitise.amplitude_error_pct(0.399, 0.4) == pytest.approx(0.25)
    assert digitise.amplitude_error_pct(0.401, 0.4) == pytest.approx(0.25)
    with pytest.raises(DigitiseError):
        digitise.amplitude_error_pct(0.4, 0)
    with pytest.raises(DigitiseError):
        digitise.amplitude_error_pct(math.nan, 0.4)
