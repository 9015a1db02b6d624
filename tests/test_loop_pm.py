import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_pm", ROOT / "benches" / "loop_pm.py")
loop_pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_pm)


def two_pole(freqs, gain, pole1, pole2):
    s = 2j * np.pi * np.asarray(freqs)
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    freqs = np.logspace(5, 10, 200001)
    loop = two_pole(freqs, gain, pole1, pole2)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), freqs[k]


def second_pole_for(margin, gain=3000.0, pole1=10e3):
    """Second pole that gives a two-pole loop the wanted margin."""
    low, high = 1e6, 1e10
    for _ in range(80):
        middle = np.sqrt(low * high)
        if exact_margin_fast(gain, pole1, middle) < margin:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def exact_margin_fast(gain, pole1, pole2):
    freqs = np.logspace(5, 10, 4001)
    loop = two_pole(freqs, gain, pole1, pole2)
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + np.degrees(np.angle(loop[k]))


def write_record(path, loops, hold=True):
    """A wrdata file as the loop deck writes it: each loop's tones injected in both held phases."""
    time = np.arange(0, 7.02e-6, 0.05e-9)
    p2 = np.where((time > 2.01e-6) & (time < 4.51e-6), 1.8, 0.0)
    p1 = np.where(time > 4.512e-6, 1.8, 0.0)
    if not hold:
        p2 = np.where((time > 2.01e-6) & (time < 3.0e-6), 1.8, 0.0)
    columns = {"p1": p1, "p2": p2}
    for ota, returned, injected in (("ota1", "s1", "si1"), ("ota2", "s2", "si2")):
        freqs = (loop_pm.TONES_MHZ + loop_pm.OFFSET_MHZ[ota]) * 1e6
        vx = np.full_like(time, 0.9)
        vy = np.full_like(time, 0.9)
        for phase, (start, stop) in (("p2", (2.0e-6, 4.51e-6)), ("p1", (4.51e-6, 7.02e-6))):
            gain, pole1, pole2 = loops[ota][phase]
            loop = two_pole(freqs, gain, pole1, pole2)
            inside = (time >= start) & (time < stop)
            for k, f in enumerate(freqs):
                injection = loop_pm.AMPLITUDE * np.exp(1j * (2 * np.pi * f * time[inside] + 0.3 * k))
                vx[inside] += np.real(injection / (1 + loop[k]))
                vy[inside] += np.real(-loop[k] * injection / (1 + loop[k]))
        columns[returned] = vy
        columns[injected] = vx
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in loop_pm.COLUMNS])
    np.savetxt(path, data)
    return path


def loops_with(m1_p2, m1_p1, m2_p2, m2_p1):
    return {
        "ota1": {"p2": (3000.0, 10e3, second_pole_for(m1_p2)), "p1": (3000.0, 10e3, second_pole_for(m1_p1))},
        "ota2": {"p2": (3000.0, 10e3, second_pole_for(m2_p2)), "p1": (3000.0, 10e3, second_pole_for(m2_p1))},
    }


def test_two_pole_margin_from_tones():
    pole2 = second_pole_for(60.0)
    expected, crossover = exact_margin(3000.0, 10e3, pole2)
    freqs = loop_pm.TONES_MHZ * 1e6
    margin, found = loop_pm.phase_margin(freqs, two_pole(freqs, 3000.0, 10e3, pole2))
    assert margin == pytest.approx(expected, abs=1.0)
    assert found == pytest.approx(crossover, rel=0.05)


def test_margin_of_a_lower_crossover():
    pole2 = second_pole_for(40.0)
    expected, _ = exact_margin(3000.0, 10e3, pole2)
    freqs = loop_pm.TONES_MHZ * 1e6
    margin, _ = loop_pm.phase_margin(freqs, two_pole(freqs, 3000.0, 10e3, pole2))
    assert margin == pytest.approx(expected, abs=1.0)


def test_sign_of_the_return_matters():
    freqs = loop_pm.TONES_MHZ * 1e6
    loop = two_pole(freqs, 3000.0, 10e3, second_pole_for(60.0))
    margin, _ = loop_pm.phase_margin(freqs, -loop)
    assert abs(margin - 60.0) > 90


@pytest.mark.parametrize("order", ["p2_worse", "p1_worse"])
def test_record_gives_the_lower_phase(tmp_path, order):
    if order == "p2_worse":
        loops = loops_with(45.0, 65.0, 70.0, 50.0)
        expected1, expected2 = 45.0, 50.0
    else:
        loops = loops_with(65.0, 45.0, 50.0, 70.0)
        expected1, expected2 = 45.0, 50.0
    results = loop_pm.measure(write_record(tmp_path / "loop.txt", loops))
    assert results["ota1_pm_deg"] == pytest.approx(expected1, abs=1.5)
    assert results["ota2_pm_deg"] == pytest.approx(expected2, abs=1.5)


def test_lower_margin_in_both_orders():
    assert loop_pm.lower_margin([("p2", 61.0), ("p1", 48.0)]) == ("p1", 48.0)
    assert loop_pm.lower_margin([("p2", 48.0), ("p1", 61.0)]) == ("p2", 48.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.measure(tmp_path / "absent.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time value\nnot numbers here\n")
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.measure(path)


def test_short_record_fails(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.zeros((50, 12)))
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.measure(path)


def test_phase_not_held_fails(tmp_path):
    path = write_record(tmp_path / "loop.txt", loops_with(60.0, 60.0, 60.0, 60.0), hold=False)
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.measure(path)


def test_absent_tones_fail():
    freqs = loop_pm.TONES_MHZ * 1e6
    time = np.arange(0, 7.02e-6, 0.05e-9)
    flat = np.full_like(time, 0.9)
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.loop_gain(time, flat, flat + 1e-6 * np.sin(2 * np.pi * 1e6 * time), 2.50e-6, 4.50e-6, freqs)


def test_no_crossover_fails():
    freqs = loop_pm.TONES_MHZ * 1e6
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.phase_margin(freqs, two_pole(freqs, 1e7, 10e3, 1e12))
    with pytest.raises(loop_pm.MeasurementError):
        loop_pm.phase_margin(freqs, two_pole(freqs, 10.0, 10e3, 1e12))


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["loop_pm.py"])
    assert loop_pm.main() == 1


def test_every_crossing_counts():
    freqs = np.array([2, 10, 30, 60, 100, 200, 300]) * 1e6
    magnitude = np.array([10.0, 2.0, 0.9, 1.1, 1.05, 0.5, 0.2])
    phase = np.radians([-90, -95, -100, -110, -130, -150, -170])
    margin, crossover = loop_pm.phase_margin(freqs, magnitude * np.exp(1j * phase))
    assert crossover > 100e6
    assert margin == pytest.approx(180 - 130 - 20 * np.log(1.05) / np.log(1.05 / 0.5), abs=0.5)
