import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duntone import design

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("converter", ROOT / "benches" / "converter.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

VDD = 1.8
STEP = 10e-9
STOP = 212e-6
START = 1.1885e-6
AMPLITUDE = 0.4


def record(folder, hd2=0.0, outliers=None, track_boost=1.4, reset_boost=1.4, lag=0.0, drop=()):
    """The converter bench's record: OUT, the held capacitor, TRACK, both switch gates and VCM.

    hd2 is the second harmonic as a share of the tone on what the capacitor takes, outliers maps
    a hold's index from the first to a volt offset on its held value, and lag is the part of the
    step that the capacitor is still short of OUT when the track ends.
    """
    time = np.arange(0, STOP, STEP)
    angle = 2 * math.pi * design.F0 * time + 0.3
    out = 0.9 + AMPLITUDE * np.sin(angle)
    taken = out + AMPLITUDE * hd2 * np.sin(2 * angle + 1.0)

    phase = (time - START) % 1e-6
    hold = np.floor((time - START) / 1e-6).astype(int)
    tracking = (time >= START) & (phase < 0.5e-6)
    resetting = (time >= START) & (phase >= 0.85e-6)

    adc = np.empty_like(time)
    adc[0] = 0.9
    held = 0.9
    for index in range(1, time.size):
        if tracking[index]:
            adc[index] = taken[index] - lag * (taken[index] - 0.9)
            held = adc[index]
            if outliers and hold[index] in outliers:
                held += outliers[hold[index]]
        elif resetting[index] or time[index] < START:
            adc[index] = 0.9
        else:
            adc[index] = held

    gate_track = np.where(tracking, out + track_boost, 0.0)
    gate_reset = np.where(resetting, 0.9 + reset_boost, 0.0)
    columns = {"time": time, "v(out)": out, "v(adc)": adc, "v(track)": np.where(tracking, VDD, 0.0),
               "v(xadc.xtrack.gate)": gate_track, "v(xadc.xreset.gate)": gate_reset,
               "v(vcm)": np.full_like(time, 0.9)}
    names = [name for name in columns if name not in drop]
    with open(os.path.join(folder, "converter.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def figures(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "converter.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def test_clean_tone(tmp_path):
    record(tmp_path)
    result = figures(tmp_path)
    assert result["residual_mv"] < 0.01
    assert result["amp_vpp"] == pytest.approx(0.8, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["thd_dbc"] < -100
    assert result["track_error_mv"] < 0.01


def test_known_second_harmonic(tmp_path):
    record(tmp_path, hd2=10 ** (-60 / 20))
    result = figures(tmp_path)
    assert result["hd2_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["thd_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["hd3_dbc"] < -100


def test_known_outlier(tmp_path):
    record(tmp_path, outliers={100: 0.8e-3})
    assert figures(tmp_path)["residual_mv"] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.9e-3), (-0.9e-3, 0.3e-3)])
def test_largest_outlier_in_both_orders(tmp_path, first, second):
    record(tmp_path, outliers={60: first, 140: second})
    assert figures(tmp_path)["residual_mv"] == pytest.approx(0.9, abs=0.03)


def test_samples_before_the_fit_window_are_left_out(tmp_path):
    record(tmp_path, outliers={3: 5e-3})
    assert figures(tmp_path)["residual_mv"] < 0.01


def test_track_shortfall(tmp_path):
    record(tmp_path, lag=1e-3)
    assert figures(tmp_path)["track_error_mv"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("track, reset", [(1.5, 1.75), (1.75, 1.5)])
def test_gate_oxide_in_both_orders(tmp_path, track, reset):
    record(tmp_path, track_boost=track, reset_boost=reset)
    assert figures(tmp_path)["gate_oxide_v"] == pytest.approx(1.75, abs=0.01)


def test_missing_column_fails(tmp_path):
    record(tmp_path, drop=("v(xadc.xreset.gate)",))
    with pytest.raises(RuntimeError, match="no v\\(xadc.xreset.gate\\)"):
        figures(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="converter.txt"):
        figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "converter.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        figures(tmp_path)


def test_short_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "converter.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10000]) + "\n")
    with pytest.raises(RuntimeError, match="held samples"):
        figures(tmp_path)


def test_idle_track_fails(tmp_path):
    record(tmp_path)
    data = np.loadtxt(tmp_path / "converter.txt", skiprows=1)
    data[:, 3] = 0.0
    with open(tmp_path / "converter.txt", "w") as handle:
        handle.write("time v(out) v(adc) v(track) v(xadc.xtrack.gate) v(xadc.xreset.gate) v(vcm)\n")
        np.savetxt(handle, data, fmt="%.9e")
    with pytest.raises(RuntimeError, match="TRACK"):
        figures(tmp_path)
