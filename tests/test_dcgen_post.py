import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dcgen", ROOT / "benches" / "dcgen.py")
dcgen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcgen)

STEP = 25e-9
STOP = 2840e-6
VDD = 1.8
SEGMENTS = ((0, 512), (2048, 511), (4096, 256), (7520, 768))  # first bit, level
END_BIT = 11360


def pattern(level):
    n = np.arange(1024)
    return ((n + 1) * level // 1024 > n * level // 1024).astype(float)


def bits(levels=None):
    """The bench's bit sequence, with the level of any segment replaced through levels."""
    sequence = np.zeros(END_BIT)
    for index, (first, level) in enumerate(SEGMENTS):
        last = SEGMENTS[index + 1][0] if index + 1 < len(SEGMENTS) else END_BIT
        chosen = pattern((levels or {}).get(level, level))
        sequence[first:last] = chosen[np.arange(last - first) % 1024]
    return sequence


def record(folder, errors=None, ripples=None, currents=None, tau=50e-6, levels=None, drop=(),
           stop=STOP):
    """The bench's record: VDC, DCBIT and the charges through VREFP and VREFN.

    errors and ripples map a level to its offset and to the amplitude of a 1 MHz sine on VDC in
    that level's segment, and currents to the mean current from VREFP and into VREFN there.
    """
    errors = errors or {}
    ripples = ripples or {}
    currents = currents or {}
    time = np.arange(0, stop + STEP / 2, STEP)

    position = (time - dcgen.GRID_START) / dcgen.BIT
    index = np.floor(position + 1e-9).astype(int)
    sequence = np.append(bits(levels), 0.0)
    dcbit = sequence[np.minimum(index, END_BIT)]
    boundary = np.abs(position - np.round(position)) < 1e-9
    dcbit[boundary] = (sequence[index[boundary] - 1] + sequence[index[boundary]]) / 2

    # A sample on the first bit of a segment still belongs to the one before, as VDC is continuous
    segment = np.maximum(np.searchsorted([first for first, _ in SEGMENTS], position - 1e-9) - 1, 0)
    level_of = np.array([level for _, level in SEGMENTS])[segment]
    vdc = np.array([dcgen.ideal(level) + errors.get(level, 0.0) for level in level_of])
    step = dcgen.bit_time(dcgen.STEP_BIT)
    start = dcgen.ideal(256) + errors.get(256, 0.0)
    final = dcgen.ideal(768) + errors.get(768, 0.0)
    after = time >= step
    vdc[after] = final + (start - final) * np.exp(-(time[after] - step) / tau)
    for level, amplitude in ripples.items():
        vdc[level_of == level] += amplitude * np.sin(2 * math.pi * 1e6 * time[level_of == level])

    current_p = np.array([currents.get(level, (0.0, 0.0))[0] for level in level_of])
    current_n = np.array([currents.get(level, (0.0, 0.0))[1] for level in level_of])
    charge_p = np.concatenate(([0.0], np.cumsum(-current_p[:-1] * STEP)))
    charge_n = np.concatenate(([0.0], np.cumsum(current_n[:-1] * STEP)))

    columns = {"time": time, "v(vdc)": vdc, "v(dcbit)": VDD * dcbit, "qp": charge_p, "qn": charge_n}
    names = [name for name in columns if name not in drop]
    with open(os.path.join(folder, "dcgen.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.10e")


def figures(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "dcgen.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def test_ideal_record(tmp_path):
    record(tmp_path)
    result = figures(tmp_path)
    assert result["level_err_mv"] < 1e-3
    assert result["ripple_mv"] < 2e-3
    assert result["settle_us"] == pytest.approx(50 * math.log(0.4 / 0.4e-3), rel=1e-3)
    assert result["ref_current_ua"] < 1e-6


@pytest.mark.parametrize("low, high", [(0.3e-3, -0.6e-3), (-0.6e-3, 0.3e-3)])
def test_worst_level_in_both_orders(tmp_path, low, high):
    record(tmp_path, errors={256: low, 768: high})
    result = figures(tmp_path)
    assert result["level_err_mv"] == pytest.approx(0.6, abs=1e-3)
    assert result["level_256_err_mv"] == pytest.approx(low * 1e3, abs=1e-3)
    assert result["level_768_err_mv"] == pytest.approx(high * 1e3, abs=1e-3)


def test_level_at_mid_scale(tmp_path):
    record(tmp_path, errors={512: -0.45e-3})
    result = figures(tmp_path)
    assert result["level_512_err_mv"] == pytest.approx(-0.45, abs=1e-3)
    assert result["level_err_mv"] == pytest.approx(0.45, abs=1e-3)


def test_level_outside_the_levels_is_left_out(tmp_path):
    record(tmp_path, errors={511: 2e-3})
    assert figures(tmp_path)["level_err_mv"] < 1e-3


@pytest.mark.parametrize("first, second", [(0.1e-3, 0.35e-3), (0.35e-3, 0.1e-3)])
def test_worst_ripple_in_both_orders(tmp_path, first, second):
    record(tmp_path, ripples={256: first, 511: second})
    result = figures(tmp_path)
    assert result["ripple_mv"] == pytest.approx(0.7, rel=0.01)
    assert result["ripple_256_mv"] == pytest.approx(2 * first * 1e3, rel=0.01)
    assert result["ripple_511_mv"] == pytest.approx(2 * second * 1e3, rel=0.01)


@pytest.mark.parametrize("tau", [30e-6, 60e-6])
def test_known_settling(tmp_path, tau):
    record(tmp_path, tau=tau)
    assert figures(tmp_path)["settle_us"] == pytest.approx(tau * 1e6 * math.log(0.4 / 0.4e-3), rel=1e-3)


def test_settling_reads_against_the_end_level(tmp_path):
    record(tmp_path, errors={768: 0.3e-3})
    assert figures(tmp_path)["settle_us"] == pytest.approx(50 * math.log(0.4 / 0.4e-3), rel=1e-3)


@pytest.mark.parametrize("first, second", [((0.3e-6, 0.2e-6), (0.5e-6, 0.2e-6)),
                                           ((0.5e-6, 0.2e-6), (0.3e-6, 0.2e-6))])
def test_worst_reference_current_in_both_orders(tmp_path, first, second):
    record(tmp_path, currents={256: first, 768: second})
    assert figures(tmp_path)["ref_current_ua"] == pytest.approx(0.7, rel=1e-3)


def test_reference_currents_add_in_magnitude(tmp_path):
    record(tmp_path, currents={512: (0.4e-6, -0.1e-6)})
    assert figures(tmp_path)["ref_current_ua"] == pytest.approx(0.5, rel=1e-3)


def test_unsettled_record_fails(tmp_path):
    record(tmp_path, tau=400e-6)
    with pytest.raises(RuntimeError, match="settle"):
        figures(tmp_path)


def test_wrong_pattern_fails(tmp_path):
    record(tmp_path, levels={256: 257})
    with pytest.raises(RuntimeError, match="ones"):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    record(tmp_path, drop=("qn",))
    with pytest.raises(RuntimeError, match="no qn"):
        figures(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="dcgen.txt"):
        figures(tmp_path)


def test_short_record_fails(tmp_path):
    record(tmp_path, stop=2700e-6)
    with pytest.raises(RuntimeError, match="record spans"):
        figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "dcgen.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        figures(tmp_path)
