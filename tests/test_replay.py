import numpy as np
import pytest

from duntone import replay
from duntone.records import MeasurementError


def record(level, length=4e-6, track_high=True):
    time = np.arange(0, length, 1e-9)
    v2 = np.full(time.size, level)
    track = np.full(time.size, 1.8 if track_high else 0.0)
    return time, v2, track


def test_constant_v2_reaches_out_and_the_converter():
    time, v2, track = record(1.2)
    _, out, held = replay.replay(time, v2, track, 1.8, [(6.6e3, 10e-12)])
    assert out[-1] == pytest.approx(1.2, abs=1e-9)
    assert held[-1] == pytest.approx(1.2, abs=1e-9)


def test_step_through_one_pole():
    time, v2, track = record(1.3, track_high=False)
    v2[:1000] = 0.9
    grid, out, _ = replay.replay(time, v2, track, 1.8, [(5e3, 10e-12)])
    tau = 5e3 * 10e-12
    at = np.searchsorted(grid, 1e-6 + tau)
    assert out[at] - 0.9 == pytest.approx(0.4 * (1 - np.exp(-1)), rel=0.02)


def test_scale_multiplies_the_time_constant():
    time, v2, track = record(1.3, track_high=False)
    v2[:1000] = 0.9
    grid, slow, _ = replay.replay(time, v2, track, 1.8, [(5e3, 10e-12)], scale=2.0)
    at = np.searchsorted(grid, 1e-6 + 100e-9)
    assert slow[at] - 0.9 == pytest.approx(0.4 * (1 - np.exp(-1)), rel=0.02)


def test_converter_shares_charge_with_the_pole():
    # The converter's capacitor is reset to VCM before the track and then shares charge with 10 pF.
    time = np.arange(0, 3e-6, 1e-9)
    v2 = np.full(time.size, 1.3)
    track = np.where((time > 1e-6) & (time < 1.03e-6), 1.8, 0.0)
    _, out, held = replay.replay(time, v2, track, 1.8, [(1e9, 10e-12)])
    shared = 0.9 + 0.4 * 10 / 12
    assert held[int(1.03e-6 / 1e-9) - 1] == pytest.approx(shared, abs=2e-3)


def test_open_feed_holds_out():
    time, v2, track = record(1.3, track_high=False)
    v2[:1000] = 0.9
    connected = time < 1e-6
    _, out, _ = replay.replay(time, v2, track, 1.8, [(5e3, 10e-12)], connected=connected)
    assert out[-1] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("stages", [[], [(0.0, 10e-12)], [(5e3, -1e-12)]])
def test_bad_network_fails(stages):
    time, v2, track = record(1.0)
    with pytest.raises(MeasurementError):
        replay.replay(time, v2, track, 1.8, stages)


def test_time_that_does_not_rise_fails():
    time, v2, track = record(1.0)
    with pytest.raises(MeasurementError):
        replay.replay(time[::-1], v2, track, 1.8, [(5e3, 10e-12)])
