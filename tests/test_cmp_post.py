import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
STEP = 2e-9
STOP = 24.8e-6
FIRST = 1.69e-6
CYCLES = 25
SEARCH = 14
TEST = (1, 0, 1, 0, 1, 1, 0, 0, 1)
LEVELS = (0.5, 0.7, 0.9, 1.1, 1.3)
NAMES = ("time", "v(ain)", "v(ainref)", "v(vdc)", "v(vdc_source)", "v(est)", "v(strobe)", "v(cmp)",
         "v(track)", "v(xcmp.outp)", "v(xcmp.outn)", "v(xcmp.a)", "v(xcmp.c)", "v(xcmp.latch)",
         "i(vddc)")


def ramp(time, start, width, low, high):
    """A level that moves from low to high over width, starting at start."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def pulses(time, starts, width, length):
    """Unit pulses with 4 ns edges, each rising at start and falling length later."""
    wave = np.zeros_like(time)
    for start in starts:
        wave += ramp(time, start, width, 0, 1) - ramp(time, start + length, width, 0, 1)
    return wave


def record(folder, level, trip_mv=0.0, delays=None, wrong=(), spread_mv=None, ain_kicks=None,
           vdc_kicks=None, current_ua=20.0, strobe_lag=2e-9, drop=(), search=None, oxide=None):
    """The cmp bench's record at one level.

    delays maps a test decision's index to its STROBE to CMP delay (default 10 ns), wrong lists
    the test decisions that come out inverted, spread_mv maps a test decision to the islands'
    difference as the latch fires, and ain_kicks and vdc_kicks map one to the kick read after it.
    oxide maps a test decision's index to the switch stress in the cycle that it samples (1.5 V
    elsewhere).
    """
    time = np.arange(0, STOP, STEP)
    samples = FIRST + np.arange(CYCLES) * 1e-6
    strobes = samples + strobe_lag

    search = [index % 2 for index in range(SEARCH)] if search is None else search
    decisions = list(search) + [bit ^ (index in wrong) for index, bit in enumerate(TEST)]
    delays = delays or {}
    spread_mv = spread_mv or {}
    ain_kicks = ain_kicks or {}
    vdc_kicks = vdc_kicks or {}

    cmp = np.zeros_like(time)
    outp = np.full_like(time, VDD)
    outn = np.full_like(time, VDD)
    spread = np.zeros_like(time)
    for cycle, decision in enumerate(decisions):
        index = cycle - SEARCH
        delay = delays.get(index, 10e-9)
        edge = strobes[cycle] + delay - 2e-9
        mask = time >= edge
        cmp[mask] = VDD * decision * np.clip((time[mask] - edge) / 4e-9, 0, 1) + \
            cmp[mask] * (1 - np.clip((time[mask] - edge) / 4e-9, 0, 1))
        loser = outn if decision else outp
        window = (time >= edge - 2e-9) & (time < strobes[cycle] + 250e-9)
        loser[window] = np.minimum(loser[window], VDD * (1 - np.clip((time[window] - edge + 2e-9) / 4e-9, 0, 1)))
        inside = (time >= samples[cycle] - 100e-9) & (time < samples[cycle] + 500e-9)
        spread[inside] = spread_mv.get(index, 0.0) * 1e-3

    reference = np.full_like(time, level)
    kick = np.zeros_like(time)
    for index, value in ain_kicks.items():
        kick[np.abs(time - samples[SEARCH + index + 1]) < 50e-9] = value * 1e-3
    vdc_source = np.full_like(time, 0.45 + level / 2)
    vdc_error = np.zeros_like(time)
    for index, value in vdc_kicks.items():
        vdc_error[np.abs(time - strobes[SEARCH + index + 1]) < 50e-9] = value * 1e-3

    columns = {
        "time": time,
        "v(ain)": reference + kick,
        "v(ainref)": reference,
        "v(vdc)": vdc_source + vdc_error,
        "v(vdc_source)": vdc_source,
        "v(est)": np.full_like(time, level + trip_mv * 1e-3),
        "v(strobe)": VDD * pulses(time, strobes - 2e-9, 4e-9, 250e-9),
        "v(cmp)": cmp,
        "v(track)": VDD * pulses(time, samples - 502e-9, 4e-9, 500e-9),
        "v(xcmp.outp)": outp,
        "v(xcmp.outn)": outn,
        "v(xcmp.a)": 1.2 + spread,
        "v(xcmp.c)": np.full_like(time, 1.2),
        "v(xcmp.latch)": VDD * pulses(time, strobes + 6e-9, 4e-9, 240e-9),
        "i(vddc)": np.full_like(time, -current_ua * 1e-6),
    }
    names = [name for name in NAMES if name not in drop]
    with open(os.path.join(folder, f"cmp_{level:.1f}.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")

    stress = np.full_like(time, 1.5)
    for index, value in (oxide or {}).items():
        stress[np.abs(time - (samples[SEARCH + index] + 0.5e-6)) < 0.2e-6] = value
    with open(os.path.join(folder, f"cmp_oxide_{level:.1f}.txt"), "w") as handle:
        handle.write("time oxide\n")
        np.savetxt(handle, np.column_stack([time, stress]), fmt="%.9e")


def noise(folder, ac=3e-4, bd=4e-4):
    for name, value in (("ac", ac), ("bd", bd)):
        (Path(folder) / f"cmp_noise_{name}.txt").write_text(f"onoise_total = {value:.6e}\n")


def bench(folder, per_level=None):
    for level in LEVELS:
        record(folder, level, **(per_level or {}).get(level, {}))
    noise(folder)


def figures(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp.py"), *arguments],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def test_clean_run(tmp_path):
    bench(tmp_path)
    result = figures(tmp_path)
    assert result["wrong_decisions"] == 0
    assert result["decision_ns"] == pytest.approx(10, abs=0.01)
    assert result["hysteresis_mv"] == pytest.approx(0, abs=1e-6)
    assert result["ain_kick_mv"] == pytest.approx(0, abs=1e-6)
    assert result["vdc_kick_mv"] == pytest.approx(0, abs=1e-6)
    assert result["current_ua"] == pytest.approx(20, abs=0.01)
    assert result["strobe_ns"] == pytest.approx(2, abs=0.01)
    assert result["noise_uv"] == pytest.approx(500, abs=0.1)


def test_trip_points(tmp_path):
    bench(tmp_path, {0.5: {"trip_mv": -1.0}, 0.9: {"trip_mv": 2.0}, 1.3: {"trip_mv": 3.5}})
    result = figures(tmp_path)
    assert result["offset_mv"] == pytest.approx(2.0, abs=1e-4)
    assert result["trip_0v5_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert result["level_err_mv"] == pytest.approx(3.0, abs=1e-4)


def test_negative_offset_reads_as_its_size(tmp_path):
    bench(tmp_path, {0.9: {"trip_mv": -4.0}})
    assert figures(tmp_path)["offset_mv"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(30e-9, 18e-9), (18e-9, 30e-9)])
def test_slowest_decision_in_both_orders(tmp_path, first, second):
    bench(tmp_path, {0.5: {"delays": {1: first}}, 1.3: {"delays": {3: second}}})
    assert figures(tmp_path)["decision_ns"] == pytest.approx(30, abs=0.01)


def test_wrong_decision_is_counted(tmp_path):
    bench(tmp_path, {0.7: {"wrong": (4,)}, 1.1: {"wrong": (1, 6)}})
    assert figures(tmp_path)["wrong_decisions"] == 3


def test_late_decision_is_counted(tmp_path):
    bench(tmp_path, {0.9: {"delays": {2: 120e-9}}})
    result = figures(tmp_path)
    assert result["wrong_decisions"] == 1


@pytest.mark.parametrize("after_low, after_high", [(0.1, 0.04), (0.04, 0.1)])
def test_hysteresis_in_both_orders(tmp_path, after_low, after_high):
    bench(tmp_path, {0.9: {"spread_mv": {4: after_low, 6: after_high}}})
    assert figures(tmp_path)["hysteresis_mv"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.03, -0.08), (-0.08, 0.03)])
def test_ain_kick_in_both_orders(tmp_path, first, second):
    bench(tmp_path, {0.5: {"ain_kicks": {2: first}}, 1.1: {"ain_kicks": {7: second}}})
    assert figures(tmp_path)["ain_kick_mv"] == pytest.approx(0.08, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.02, -0.15), (-0.15, 0.02)])
def test_vdc_kick_in_both_orders(tmp_path, first, second):
    bench(tmp_path, {0.7: {"vdc_kicks": {0: first}}, 0.9: {"vdc_kicks": {5: second}}})
    assert figures(tmp_path)["vdc_kick_mv"] == pytest.approx(0.15, abs=1e-5)


@pytest.mark.parametrize("first, second", [(25.0, 40.0), (40.0, 25.0)])
def test_current_in_both_orders(tmp_path, first, second):
    bench(tmp_path, {0.5: {"current_ua": first}, 1.3: {"current_ua": second}})
    assert figures(tmp_path)["current_ua"] == pytest.approx(40, abs=0.01)


def test_middle_level_alone(tmp_path):
    record(tmp_path, 0.9, trip_mv=1.25)
    result = figures(tmp_path, "--levels", "0.9", "--no-noise")
    assert result["offset_mv"] == pytest.approx(1.25, abs=1e-4)
    assert "noise_uv" not in result


def test_missing_level_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "cmp_1.1.txt").unlink()
    with pytest.raises(RuntimeError, match="cmp_1.1.txt"):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    bench(tmp_path, {0.7: {"drop": ("v(xcmp.latch)",)}})
    with pytest.raises(RuntimeError, match="no v\\(xcmp.latch\\)"):
        figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    bench(tmp_path)
    path = tmp_path / "cmp_0.5.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        figures(tmp_path)


def test_short_record_fails(tmp_path):
    bench(tmp_path)
    path = tmp_path / "cmp_1.3.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:7000]) + "\n")
    with pytest.raises(RuntimeError, match="decisions"):
        figures(tmp_path)


def test_strobe_before_sample_fails(tmp_path):
    bench(tmp_path, {0.9: {"strobe_lag": -3e-9}})
    with pytest.raises(RuntimeError, match="STROBE"):
        figures(tmp_path)


def test_search_without_trip_fails(tmp_path):
    bench(tmp_path, {0.5: {"search": [1] * SEARCH}})
    with pytest.raises(RuntimeError, match="no trip point"):
        figures(tmp_path)


def test_missing_noise_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "cmp_noise_bd.txt").unlink()
    with pytest.raises(RuntimeError, match="cmp_noise_bd.txt"):
        figures(tmp_path)


def test_unparsed_noise_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "cmp_noise_ac.txt").write_text("onoise_total = nan\n")
    with pytest.raises(RuntimeError, match="onoise_total"):
        figures(tmp_path)


def test_decision_dependent_kick(tmp_path):
    bench(tmp_path, {0.9: {"ain_kicks": {1: 0.04}}})
    result = figures(tmp_path)
    assert result["ain_kick_decision_mv"] == pytest.approx(0.04, abs=1e-5)
    assert result["ain_kick_mv"] == pytest.approx(0.04, abs=1e-5)


def test_bow_and_gain(tmp_path):
    bench(tmp_path, {0.5: {"trip_mv": 1.0}, 0.9: {"trip_mv": 1.5}, 1.3: {"trip_mv": 1.8}})
    result = figures(tmp_path)
    assert result["trip_bow_mv"] == pytest.approx(0.1, abs=1e-5)
    assert result["trip_gain_pct"] == pytest.approx(0.1, abs=1e-5)


@pytest.mark.parametrize("middle, bow", [(0.2, 0.2), (-0.3, 0.3)])
def test_bow_reads_as_its_size(tmp_path, middle, bow):
    bench(tmp_path, {0.9: {"trip_mv": middle}})
    assert figures(tmp_path)["trip_bow_mv"] == pytest.approx(bow, abs=1e-5)


def test_falling_trip_gives_negative_gain(tmp_path):
    bench(tmp_path, {0.5: {"trip_mv": 0.4}, 1.3: {"trip_mv": -0.4}})
    result = figures(tmp_path)
    assert result["trip_gain_pct"] == pytest.approx(-0.1, abs=1e-5)
    assert result["trip_bow_mv"] == pytest.approx(0, abs=1e-5)


def test_middle_level_alone_has_no_bow(tmp_path):
    record(tmp_path, 0.9, trip_mv=1.25)
    result = figures(tmp_path, "--levels", "0.9", "--no-noise", "--no-oxide")
    assert "trip_bow_mv" not in result
    assert "switch_oxide_v" not in result


@pytest.mark.parametrize("first, second", [(1.7, 1.9), (1.9, 1.7)])
def test_switch_oxide_in_both_orders(tmp_path, first, second):
    bench(tmp_path, {0.5: {"oxide": {0: first}}, 1.3: {"oxide": {8: second}}})
    result = figures(tmp_path)
    assert result["switch_oxide_v"] == pytest.approx(1.9, abs=1e-6)


def test_switch_oxide_leaves_out_the_overdrives(tmp_path):
    bench(tmp_path, {0.5: {"oxide": {3: 2.2, 5: 2.1, 7: 1.6}}})
    result = figures(tmp_path)
    assert result["switch_oxide_v"] == pytest.approx(1.6, abs=1e-6)
    assert result["switch_oxide_overdrive_v"] == pytest.approx(2.2, abs=1e-6)


def test_missing_oxide_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "cmp_oxide_0.7.txt").unlink()
    with pytest.raises(RuntimeError, match="cmp_oxide_0.7.txt"):
        figures(tmp_path)


def test_garbled_oxide_fails(tmp_path):
    bench(tmp_path)
    path = tmp_path / "cmp_oxide_1.1.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        figures(tmp_path)


def test_short_oxide_record_fails(tmp_path):
    bench(tmp_path)
    path = tmp_path / "cmp_oxide_0.9.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(RuntimeError, match="switch record"):
        figures(tmp_path)
