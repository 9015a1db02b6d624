import math

import numpy as np
import pytest

from duntone import ladder

RC = 20e-6
SQUARE = [0, 1] * 512      # 2 MHz, 0.4 V either side of the mean


def test_square_wave_through_both_stages():
    # Far above both modes the ladder integrates twice: a parabola of 0.1 V h^2 / RC^2 peak to
    # peak for half periods h, less the 3 / (w RC) of the first-order term.
    expected = 0.1 * 250e-9 ** 2 / RC ** 2
    assert ladder.ripple(SQUARE, RC) == pytest.approx(expected, rel=0.02)


def test_first_stage_is_a_triangle():
    # The series stops at 4 harmonics a bit, so the triangle keeps harmonics 1, 3, 5 and 7.
    kept = sum(1 / n ** 2 for n in (1, 3, 5, 7)) / (math.pi ** 2 / 8)
    mid, vdc = ladder.waveforms(SQUARE, RC)
    assert mid.max() - mid.min() == pytest.approx(0.4 * 250e-9 / RC * kept, rel=0.01)
    assert abs(mid.mean()) < 1e-12 and abs(vdc.mean()) < 1e-12


def test_ripple_falls_as_the_square_of_rc():
    assert ladder.ripple(SQUARE, RC) / ladder.ripple(SQUARE, 2 * RC) == pytest.approx(4, rel=0.02)


def test_slow_pulse_passes_at_the_slow_mode():
    # One bit high in 1024 at k = 1: its fundamental at 3.9 kHz, where w RC = 0.49, passes with
    # a gain of 1 / |1 + 3 s RC + (s RC)^2|.
    bits = [0] * 1023 + [1]
    vdc = ladder.waveforms(bits, RC)[1]
    fundamental = 2 * abs(np.fft.rfft(vdc)[1]) / vdc.size
    w = 2 * math.pi / (1024 * 250e-9) * RC
    gain = 1 / abs(complex(1 - w * w, 3 * w))
    assert fundamental == pytest.approx(2 * 0.8 / 1024 * gain, rel=0.01)


def test_a_late_edge_is_seen():
    early = [1, 1, 0, 0] * 256
    late = [0, 1, 1, 0] * 256
    assert ladder.ripple(early, RC) == pytest.approx(ladder.ripple(late, RC), rel=1e-9)
    mid_early = ladder.waveforms(early, RC)[0]
    mid_late = ladder.waveforms(late, RC)[0]
    assert np.argmax(mid_late) - np.argmax(mid_early) == ladder.OVERSAMPLE


def test_constant_pattern_has_no_ripple():
    assert ladder.ripple([1] * 1024, RC) < 1e-15


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]], [0.5, 1], None])
def test_garbled_pattern_fails(bits):
    with pytest.raises((ValueError, TypeError)):
        ladder.ripple(bits, RC)


@pytest.mark.parametrize("rc", [0, -1e-6, float("nan"), None, "20u", True])
def test_bad_rc_fails(rc):
    with pytest.raises(ValueError):
        ladder.ripple(SQUARE, rc)


def test_corners_are_ordered():
    assert ladder.FASTEST_RC == ladder.STAGE_RC["ff_hot"]
    assert ladder.STAGE_RC["ss_hot"] > ladder.STAGE_RC["tt"] > ladder.FASTEST_RC
