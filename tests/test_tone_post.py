import math
import os
import subprocess
import sys

import numpy as np
import pytest

from duntone import chain, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATE = 50e6
STOP = 501.1885e-6
CLOCK = 250e-9
RESET = 1.1885e-6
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


def distortion(time, harmonics):
    amplitude = design.predicted_amplitude(1.0)
    return sum(amplitude * 10 ** (dbc / 20) * np.sin(order * (2 * math.pi * design.F0 * time + 0.4))
               for order, dbc in (harmonics or {}).items())


def tone_record(folder, settling=None, ripple=None, burst=0.0, flips=(), drop=(), harmonics=None,
                v2_harmonics=None):
    """A tone run as the bench writes it: held samples, OUT, BIT and P1.

    settling(t) is added to the tone that the converter holds, ripple(k) is the peak size of a
    4 MHz cosine on OUT in hold k, burst is added to OUT while the converter tracks, flips are
    bit indices to invert and drop are columns to leave out. harmonics and v2_harmonics map an
    order to its amplitude in dBc, added to the held tone and to V2.
    """
    time = np.arange(0, STOP, 1 / RATE)
    tone = 0.9 + design.predicted_amplitude(1.0) * np.sin(2 * math.pi * design.F0 * time + 0.4)
    held_tone = tone + (settling(time) if settling else 0) + distortion(time, harmonics)
    v2 = tone + distortion(time, v2_harmonics)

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

    bits = chain.model_bits(2005)
    bits[list(flips)] ^= 1
    index = np.floor((time - 20e-9) / CLOCK).astype(int) - 5
    bit = np.where(index >= 0, bits[np.clip(index, 0, None)], 0) * VDD
    offset = time % CLOCK
    # P1 crosses VDD/2 at 130 ns and 230 ns on 40 ns ramps, which the 20 ns samples resolve.
    p1 = VDD * np.clip(np.minimum(offset - 110e-9, 250e-9 - offset) / 40e-9, 0.0, 1.0)

    columns = {"time": time, "v(out)": out, "v(adc)": adc, "v(track)": np.where(tracking, VDD, 0.0),
               "v(xdut.v2)": v2, "v(xdut.bit)": bit, "v(xdut.p1)": p1}
    names = [name for name in columns if name not in drop]
    with open(os.path.join(folder, "tone.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def test_clean_run_figures(tmp_path):
    tone_record(tmp_path)
    result = figures(tmp_path)
    assert result["bit_errors"] == 0
    assert result["start_us"] == pytest.approx(0.7, abs=0.005)
    assert result["clock_feedthrough_mv"] < 0.1
    assert result["amp_err_pct"] < 0.01


def test_bit_errors_are_counted(tmp_path):
    tone_record(tmp_path, flips=(0, 400, 1999, 2002))
    assert figures(tmp_path)["bit_errors"] == 3


def test_start_against_one_percent_of_the_span(tmp_path):
    # 12 mV low until 20 us after reset and 6 mV high until 40 us, against a limit of 8 mV.
    def settling(time):
        after = time - RESET
        return np.where(after < 20e-6, -0.012, np.where(after < 40e-6, 0.006, 0.0))

    tone_record(tmp_path, settling=settling)
    assert figures(tmp_path)["start_us"] == pytest.approx(20.7, abs=0.005)


def test_a_tone_that_never_settles_gives_no_start_time(tmp_path):
    tone_record(tmp_path, settling=lambda time: np.where((time > 190e-6) & (time < 202e-6), 0.02, 0.0))
    result = run_tone(tmp_path)
    assert result.returncode == 0
    assert "start_us" not in result.stdout
    assert "no start time" in result.stderr
    assert "amp_err_pct" in result.stdout
    residual = float(result.stdout.split("fit_residual_mv = ")[1].split()[0])
    assert residual > 8


@pytest.mark.parametrize("worst", [401, 450, 497])
def test_clock_feedthrough_worst_and_median(tmp_path, worst):
    tone_record(tmp_path, ripple=lambda k: 0.005 if k == worst else 0.0015, burst=0.05)
    result = figures(tmp_path)
    assert result["clock_feedthrough_mv"] == pytest.approx(10.0, rel=0.02)
    assert result["clock_feedthrough_median_mv"] == pytest.approx(3.0, rel=0.05)


def test_clock_feedthrough_ignores_holds_before_the_fit(tmp_path):
    tone_record(tmp_path, ripple=lambda k: 0.02 if k < 390 else 0.001)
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


def test_a_clean_tone_reads_no_distortion(tmp_path):
    tone_record(tmp_path)
    result = figures(tmp_path)
    assert result["thd_dbc"] < -120
    assert result["v2_thd_dbc"] < -120


@pytest.mark.parametrize("second, third", [(-62.0, -70.0), (-70.0, -62.0)])
def test_held_harmonics_in_both_orders(tmp_path, second, third):
    tone_record(tmp_path, harmonics={2: second, 3: third})
    result = figures(tmp_path)
    total = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert result["hd2_dbc"] == pytest.approx(second, abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(third, abs=0.05)
    assert result["hd4_dbc"] < -120
    assert result["thd_dbc"] == pytest.approx(total, abs=0.05)
    assert result["sinad_db"] == pytest.approx(-total, abs=0.1)
    assert result["v2_thd_dbc"] < -120


def test_harmonics_before_the_purity_window_are_left_out(tmp_path):
    # HD2 at -40 dBc for the first 300 clocks after reset only, well before the last 1600.
    early = 10 ** (-40 / 20) * design.predicted_amplitude(1.0)
    tone_record(tmp_path, settling=lambda time: np.where(
        time < RESET + 300 * CLOCK, early * np.sin(2 * (2 * math.pi * design.F0 * time + 0.4)), 0.0))
    assert figures(tmp_path)["thd_dbc"] < -120


def test_v2_harmonics_are_read_at_the_end_of_p1(tmp_path):
    tone_record(tmp_path, harmonics={2: -70.0}, v2_harmonics={2: -80.0, 5: -86.0})
    result = figures(tmp_path)
    assert result["v2_hd2_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert result["v2_thd_dbc"] == pytest.approx(10 * math.log10(10 ** -8 + 10 ** -8.6), abs=0.05)
    assert result["thd_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_a_missing_v2_column_fails(tmp_path):
    tone_record(tmp_path, drop=("v(xdut.v2)",))
    assert run_tone(tmp_path).returncode != 0
