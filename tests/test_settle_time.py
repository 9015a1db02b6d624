import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("settle_time", ROOT / "benches" / "settle_time.py")
settle_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle_time)

PERIOD = 250e-9
DELAY = 5e-9


def pulse(time, start, stop):
    phase = np.mod(time, PERIOD)
    return np.where((phase > start) & (phase < stop), 1.8, 0.0)


def record(path, steps, taus, swap_phases=False, invert_clock=False):
    """Clock, phases and a V1 that settles exponentially in P2 and returns to VCM in P1."""
    time = np.arange(0, PERIOD * (len(steps) + 1), 0.1e-9)
    clk = pulse(time, 10e-9, 135e-9)
    p2 = pulse(time, 13e-9, 136e-9)
    p2e = pulse(time, 13e-9, 134e-9)
    p1e = pulse(time, 140e-9, 257e-9) + pulse(time, -1e-9, 7e-9)
    v1 = np.full_like(time, 0.9)
    for k, (step, tau) in enumerate(zip(steps, taus)):
        edge = k * PERIOD + 10e-9
        inside = (time > edge + DELAY) & (time < edge + 125e-9)
        v1[inside] = 0.9 + step * (1 - np.exp(-(time[inside] - edge - DELAY) / tau))
        after = (time >= edge + 125e-9) & (time < edge + 135e-9)
        v1[after] = 0.9 + step * (1 - np.exp(-(120e-9) / tau))
    if swap_phases:
        p2e, p1e = p1e, p2e
    if invert_clock:
        clk = 1.8 - clk
    columns = {"clk": clk, "p1e": p1e, "p2": p2, "p2e": p2e, "v1": v1}
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in settle_time.COLUMNS])
    np.savetxt(path, data)
    return path


def expected_ns(tau):
    """Time into the 0.1% band about the value V1 holds when P2E falls (124 ns after the edge)."""
    span = 124e-9 - settle_time.GUARD - DELAY
    tail = np.exp(-span / tau)
    return (DELAY - tau * np.log(tail + settle_time.TOLERANCE * (1 - tail))) * 1e9


def test_known_exponentials(tmp_path):
    path = record(tmp_path / "settle.txt", [0.05, 0.27, -0.1, -0.30, 0.02], [8e-9, 10e-9, 8e-9, 14e-9, 8e-9])
    times = settle_time.worst_settling(*settle_time.read_wrdata(path))
    assert times["up"][0] * 1e9 == pytest.approx(expected_ns(10e-9), abs=0.5)
    assert times["down"][0] * 1e9 == pytest.approx(expected_ns(14e-9), abs=0.5)
    assert times["up"][1] == pytest.approx(0.27, rel=0.01)
    assert times["down"][1] == pytest.approx(-0.30, rel=0.01)


@pytest.mark.parametrize("slow", ["up", "down"])
def test_worst_in_both_orders(tmp_path, monkeypatch, capsys, slow):
    taus = [8e-9, 16e-9, 8e-9, 9e-9] if slow == "up" else [8e-9, 9e-9, 8e-9, 16e-9]
    path = record(tmp_path / "settle.txt", [0.05, 0.27, -0.1, -0.30], taus)
    monkeypatch.setattr("sys.argv", ["settle_time.py", str(path)])
    assert settle_time.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["int1_ns"]) == pytest.approx(expected_ns(16e-9), abs=0.5)


def test_step_from_the_wrong_phase_fails(tmp_path):
    path = record(tmp_path / "settle.txt", [0.27, -0.30], [10e-9, 10e-9], swap_phases=True)
    with pytest.raises(settle_time.MeasurementError):
        settle_time.worst_settling(*settle_time.read_wrdata(path))


def test_wrong_clock_edge_fails(tmp_path):
    path = record(tmp_path / "settle.txt", [0.27, -0.30], [10e-9, 10e-9], invert_clock=True)
    with pytest.raises(settle_time.MeasurementError):
        settle_time.worst_settling(*settle_time.read_wrdata(path))


def test_small_steps_fail(tmp_path):
    path = record(tmp_path / "settle.txt", [0.01, -0.01, 0.02], [10e-9] * 3)
    with pytest.raises(settle_time.MeasurementError):
        settle_time.worst_settling(*settle_time.read_wrdata(path))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["settle_time.py"])
    assert settle_time.main() == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("0 0.9 1e-9 nonsense\n")
    with pytest.raises(settle_time.MeasurementError):
        settle_time.read_wrdata(path)


def test_non_finite_record_fails(tmp_path):
    path = record(tmp_path / "settle.txt", [0.27, -0.30], [10e-9, 10e-9])
    data = np.loadtxt(path)
    data[500, 9] = np.nan
    np.savetxt(path, data)
    with pytest.raises(settle_time.MeasurementError):
        settle_time.read_wrdata(path)
