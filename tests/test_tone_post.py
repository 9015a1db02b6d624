import math
import os
import subprocess
import sys

import numpy as np
import pytest

from duntone import chain, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tone as bench  # noqa: E402

# A whole number of samples per clock, so that every P1 edge falls alike. The grid moves the
# detected end of each track by up to half a sample, 6.25 ns.
RATE = 80e6
CLOCK = 250e-9
RESET = 1.1885e-6
STOP = RESET + bench.CLOCKS * CLOCK
HOLDS = bench.CLOCKS // 4
FEEDTHROUGH_HOLDS = bench.FEEDTHROUGH_CLOCKS // 4
VDD = 1.8


def run_tone(folder):
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tone.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(folder):
    result = run_tone(folder)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def tone_record(folder, settling=None, ripple=None, burst=0.0, flips=(), drop=()):
    """A tone run as the bench writes it: held samples, OUT, BIT and P1.

    settling(t) is added to the tone that the converter holds, ripple(k) is the peak size of a
    4 MHz cosine on OUT in hold k, burst is added to OUT while the converter tracks, flips are
    bit indices to invert and drop are columns to leave out.
    """
    time = np.arange(round(STOP * RATE) + 1) / RATE
    tone = 0.9 + design.predicted_amplitude(1.0) * np.sin(2 * math.pi * design.F0 * time + 0.4)
    held_tone = tone + (settling(time) if settling else 0)

    phase = (time - RESET) % 1e-6
    tracking = phase < 0.5e-6
    hold = np.floor((time - RESET) / 1e-6).astype(int)
    out = tone + np.where(tracking, burst, 0.0)
    if ripple:
        sizes = np.array([ripple(k) for k in range(hold.max() + 1)])
        centre = RESET + hold * 1e-6 + 750e-9
        out += np.where(tracking | (hold < 0), 0.0,
                        sizes[np.clip(hold, 0, None)] * np.cos(2 * math.pi * 4e6 * (time - centre)))

    # The held capacitor follows OUT while tracking, then holds, then is reset to VCM.
    adc = np.empty_like(time)
    adc[0] = 0.9
    for index in range(1, time.size):
        if tracking[index]:
            adc[index] = held_tone[index]
        elif phase[index] > 0.85e-6:
            adc[index] = 0.9
        else:
            adc[index] = adc[index - 1]

    bits = chain.model_bits(bench.BITS + 5)
    bits[list(flips)] ^= 1
    index = np.floor((time - 20e-9) / CLOCK).astype(int) - 5
    bit = np.where(index >= 0, bits[np.clip(index, 0, None)], 0) * VDD
    offset = np.arange(time.size) % round(CLOCK * RATE) / RATE
    p1 = np.where((offset >= 130e-9) & (offset < 245e-9), VDD, 0.0)

    columns = {"time": time, "v(out)": out, "v(adc)": adc, "v(track)": np.where(tracking, VDD, 0.0),
               "v(xdut.v2)": tone, "v(xdut.bit)": bit, "v(xdut.p1)": p1}
    names = [name for name in columns if name not in drop]
    with open(os.path.join(folder, "tone.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def test_clean_run_figures(tmp_path):
    tone_record(tmp_path)
    result = figures(tmp_path)
    assert result["bit_errors"] == 0
    assert result["start_us"] == pytest.approx(0.7, abs=0.01)
    assert result["clock_feedthrough_mv"] < 0.1
    assert result["amp_err_pct"] < 0.01


def test_bit_errors_are_counted(tmp_path):
    tone_record(tmp_path, flips=(0, bench.BITS // 2, bench.BITS - 1, bench.BITS + 2))
    assert figures(tmp_path)["bit_errors"] == 3


def test_start_against_one_percent_of_the_span(tmp_path):
    # 12 mV low until 20 us after reset and 6 mV high until 40 us, against a limit of 8 mV.
    def settling(time):
        after = time - RESET
        return np.where(after < 20e-6, -0.012, np.where(after < 40e-6, 0.006, 0.0))

    tone_record(tmp_path, settling=settling)
    assert figures(tmp_path)["start_us"] == pytest.approx(20.7, abs=0.01)


def test_a_tone_that_never_settles_gives_no_start_time(tmp_path):
    tone_record(tmp_path, settling=lambda time: np.where(time > 190e-6, 0.02, 0.0))
    result = run_tone(tmp_path)
    assert result.returncode == 0
    assert "start_us" not in result.stdout
    assert "no start time" in result.stderr
    assert "amp_err_pct" in result.stdout
    residual = float(result.stdout.split("fit_residual_mv = ")[1].split()[0])
    assert residual > 8


@pytest.mark.parametrize("worst", [HOLDS - FEEDTHROUGH_HOLDS + 1, HOLDS - FEEDTHROUGH_HOLDS // 2, HOLDS - 3])
def test_clock_feedthrough_worst_and_median(tmp_path, worst):
    tone_record(tmp_path, ripple=lambda k: 0.005 if k == worst else 0.0015, burst=0.05)
    result = figures(tmp_path)
    assert result["clock_feedthrough_mv"] == pytest.approx(10.0, rel=0.02)
    assert result["clock_feedthrough_median_mv"] == pytest.approx(3.0, rel=0.05)


def test_clock_feedthrough_ignores_holds_before_the_fit(tmp_path):
    tone_record(tmp_path, ripple=lambda k: 0.02 if k < HOLDS - FEEDTHROUGH_HOLDS - 10 else 0.001)
    assert figures(tmp_path)["clock_feedthrough_mv"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("column", ["v(xdut.bit)", "v(xdut.p1)", "v(track)"])
def test_a_missing_column_fails(tmp_path, column):
    tone_record(tmp_path, drop=(column,))
    assert run_tone(tmp_path).returncode != 0


def test_a_record_cut_short_fails(tmp_path):
    tone_record(tmp_path)
    path = tmp_path / "tone.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-400]) + "\n")
    assert run_tone(tmp_path).returncode != 0
