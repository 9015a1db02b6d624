import math

import numpy as np
import pytest

from duntone import records


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "r.txt", ["time", "v(out)"], [time, 2 * time])
    data = records.read_wrdata(tmp_path / "r.txt")
    assert data["v(out)"][-1] == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["", "v(out)\n1 2\n", "time v(out)\n0 1\n1e-9 nan\n",
                                  "time v(out)\n0 1\n1e-9\n", "time v(out)\n1e-9 1\n0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(ValueError):
        records.read_wrdata(tmp_path / "r.txt")


def test_falling_edges_find_only_falling_crossings():
    time = np.arange(0, 10, 1.0)
    values = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert records.falling_edges(time, values, 0.5) == pytest.approx([2.5, 7.5])


def test_held_samples_read_after_the_edge():
    time = np.linspace(0, 10, 101)
    values, instants = records.held_samples(time, time * 3, [1.0, 4.0], 0.5)
    assert instants == pytest.approx([1.5, 4.5])
    assert values == pytest.approx([4.5, 13.5])
    with pytest.raises(ValueError):
        records.held_samples(time, time, [9.8], 0.5)


def test_rising_edges_find_only_rising_crossings():
    time = np.arange(10.0)
    values = np.array([1, 1, 1, 0, 0, 0, 0, 0, 1, 1], dtype=float)
    assert records.rising_edges(time, values, 0.25) == pytest.approx([7.25])
    assert records.falling_edges(time, values, 0.25) == pytest.approx([2.75])


def test_fit_tones_separates_a_weak_tone_from_a_strong_one():
    rate = 40e6
    n = np.arange(int(100e-6 * rate))
    strong = 0.4 * np.sin(2 * math.pi * 9948.73 * n / rate + 0.3)
    weak = 1e-4 * np.sin(2 * math.pi * 100e3 * n / rate - 1.1)
    (tone, ripple), offset = records.fit_tones(strong + weak + 0.9, [9948.73, 100e3], rate)
    assert tone[0] == pytest.approx(0.4, rel=1e-6)
    assert tone[1] == pytest.approx(0.3, abs=1e-6)
    assert ripple[0] == pytest.approx(1e-4, rel=1e-3)
    assert ripple[1] == pytest.approx(-1.1, abs=1e-3)
    assert offset == pytest.approx(0.9, abs=1e-9)


def test_fit_tones_takes_out_a_drift_only_when_asked():
    rate = 40e6
    n = np.arange(int(30e-6 * rate))
    ripple = 1e-4 * np.sin(2 * math.pi * 100e3 * n / rate + 0.5)
    drift = 2e-3 * n / n.size
    (with_trend,), offset = records.fit_tones(ripple + drift + 1.1, [100e3], rate, trend=True)
    (without_trend,), _ = records.fit_tones(ripple + drift + 1.1, [100e3], rate)
    assert with_trend[0] == pytest.approx(1e-4, rel=1e-6)
    assert offset == pytest.approx(1.101, abs=1e-9)
    assert abs(without_trend[0] - 1e-4) > 1e-5


def test_block_means_average_each_block_and_refuse_a_ragged_record():
    assert records.block_means([1, 3, 2, 6, 5, 7], 2) == pytest.approx([2, 4, 6])
    assert records.block_means([1, 3, 2, 6, 5, 7], 3) == pytest.approx([2, 6])
    with pytest.raises(ValueError):
        records.block_means([1, 3, 2, 6, 5], 2)
    with pytest.raises(ValueError):
        records.block_means([1, 3], 0)


def test_fit_tones_refuses_bad_input():
    with pytest.raises(ValueError):
        records.fit_tones([0.0, 1.0, 2.0], [1.0], 10.0)
    with pytest.raises(ValueError):
        records.fit_tones(np.zeros(100), [6.0], 10.0)
    with pytest.raises(ValueError):
        records.fit_tones(np.full(100, np.nan), [1.0], 10.0)


def test_resample_refuses_a_window_outside_the_record():
    with pytest.raises(ValueError):
        records.resample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 2.0, 10)
