import math

import pytest

from duntone import design


def test_dc_gain_is_the_capacitor_ratio():
    assert design.GAIN == pytest.approx(33 / 16)
    assert abs(design.biquad(1.0)) == pytest.approx(1.0, abs=1e-6)


def test_biquad_is_a_20khz_butterworth():
    for f in (5e3, design.F0, 20e3, 40e3):
        butterworth = 1 / math.sqrt(1 + (f / 20e3) ** 4)
        assert abs(design.biquad(f)) == pytest.approx(butterworth, rel=2e-3)


def test_biquad_lags_by_a_quarter_turn_at_its_corner():
    phase = math.degrees(math.atan2(design.biquad(20e3).imag, design.biquad(20e3).real))
    assert phase == pytest.approx(-90, abs=1.5)


def test_predicted_tone_is_0p4_volt():
    assert design.predicted_amplitude(1.0) == pytest.approx(0.400, abs=1e-3)
    assert design.predicted_amplitude(0.5) == pytest.approx(0.200, abs=1e-3)


def test_dc_level_of_three_quarters():
    assert design.dc_level(0.75) == pytest.approx(0.9 + 0.4125)
    assert design.dc_level(0.25) == pytest.approx(0.9 - 0.4125)
