import math
import os
import subprocess
import sys

import numpy as np
import pytest

from duntone import chain, design, resonator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATE = 50e6
STOP = 501.1885e-6


def figures(script, folder):
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def tone_record(folder, amplitude, droop=0.0):
    time = np.arange(0, STOP, 1 / RATE)
    tone = 0.9 + amplitude * np.sin(2 * math.pi * design.F0 * time + 0.4)
    phase = (time - 1.1885e-6) % 1e-6
    track = np.where(phase < 0.5e-6, 1.8, 0.0)
    # The held capacitor follows OUT while tracking, then holds, then is reset to VCM.
    adc = np.where(phase < 0.5e-6, tone, np.nan)
    adc[0] = 0.9
    for index in range(1, time.size):
        if np.isnan(adc[index]):
            adc[index] = 0.9 if phase[index] > 0.85e-6 else adc[index - 1]
    # BIT carries model bit k from 20 ns into P2 of clock 5 + k, and P1 is high late in each clock.
    bits = chain.model_bits(2005)
    index = np.floor((time - 20e-9) / 250e-9).astype(int) - 5
    bit = np.where(index >= 0, bits[np.clip(index, 0, None)], 0) * 1.8
    offset = time % 250e-9
    p1 = 1.8 * np.clip(np.minimum(offset - 110e-9, 250e-9 - offset) / 40e-9, 0.0, 1.0)
    write(os.path.join(folder, "tone.txt"), {"time": time, "v(out)": tone - droop,
                                            "v(adc)": adc, "v(track)": track,
                                            "v(xdut.v2)": tone, "v(xdut.bit)": bit,
                                            "v(xdut.p1)": p1})


def test_tone_reads_the_held_samples(tmp_path):
    predicted = design.predicted_amplitude(resonator.setting_amplitude(resonator.product_setting()))
    tone_record(tmp_path, predicted * 1.01)
    result = figures("tone.py", tmp_path)
    assert result["amp_err_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["amp_vpp"] == pytest.approx(2 * predicted * 1.01, rel=1e-4)


def test_tone_catches_half_the_amplitude(tmp_path):
    predicted = design.predicted_amplitude(1.0)
    tone_record(tmp_path, predicted / 2)
    assert figures("tone.py", tmp_path)["amp_err_pct"] == pytest.approx(50, abs=0.1)


def test_tone_fails_without_its_record(tmp_path):
    with pytest.raises(RuntimeError):
        figures("tone.py", tmp_path)


def test_tone_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "tone.txt").write_text("time v(out) v(adc) v(track)\n0 1 1\n")
    with pytest.raises(RuntimeError):
        figures("tone.py", tmp_path)


def test_ripple_rejection_of_a_known_record(tmp_path):
    time = np.arange(0, 80e-6 + 0.5 / RATE, 1 / RATE)
    supply = 1.8 + 0.010 * np.sin(2 * math.pi * 100e3 * time)
    settling = 0.002 * (time - 50e-6) / 30e-6
    bitstream = 0.02 * np.sin(2 * math.pi * 1e6 * time) + 0.01 * np.cos(2 * math.pi * 3e6 * time)
    out = 1.106 + settling + bitstream + 0.0001 * np.sin(2 * math.pi * 100e3 * time + 1.0)
    write(os.path.join(tmp_path, "ripple.txt"), {"time": time, "v(out)": out, "v(vdda)": supply})
    assert figures("ripple.py", tmp_path)["rejection_db"] == pytest.approx(40.0, abs=0.05)


def test_ripple_rejection_follows_the_output_ripple(tmp_path):
    time = np.arange(0, 80e-6 + 0.5 / RATE, 1 / RATE)
    supply = 1.8 + 0.010 * np.sin(2 * math.pi * 100e3 * time)
    out = 1.106 + 0.0002 * np.sin(2 * math.pi * 100e3 * time)
    write(os.path.join(tmp_path, "ripple.txt"), {"time": time, "v(out)": out, "v(vdda)": supply})
    assert figures("ripple.py", tmp_path)["rejection_db"] == pytest.approx(33.98, abs=0.05)


def test_ripple_fails_without_its_record(tmp_path):
    with pytest.raises(RuntimeError):
        figures("ripple.py", tmp_path)
