import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duntone import ladder, patterns

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dcgen", ROOT / "benches" / "dcgen.py")
dcgen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcgen)

STEP = 25e-9
STOP = 4096e-6
VDD = 1.8
SEGMENTS = tuple(zip(dcgen.first_bits(), (level for level, _ in dcgen.SEGMENTS)))  # first bit, level
END_BIT = dcgen.END_BIT
SETTLED = [level for level, _ in dcgen.SEGMENTS].index(dcgen.SETTLED_LEVEL)


def bits(levels=None, replaced=None):
    """The bench's bit sequence, with the pattern of any segment replaced through levels (by
    another level's) or replaced (by given bits)."""
    sequence = np.zeros(END_BIT)
    for index, (first, level) in enumerate(SEGMENTS):
        last = SEGMENTS[index + 1][0] if index + 1 < len(SEGMENTS) else END_BIT
        chosen = np.array((replaced or {}).get(level) or patterns.pattern((levels or {}).get(level, level)))
        sequence[first:last] = chosen[np.arange(last - first) % 1024]
    return sequence


def record(folder, errors=None, ripples=None, currents=None, tau=50e-6, levels=None, drop=(),
           stop=STOP, replaced=None):
    """The bench's record: VDC, DCBIT and the charges through VREFP and VREFN.

    errors and ripples map a level to its offset and to the amplitude of a 1 MHz sine on VDC in
    that level's segment, and currents to the mean current from VREFP and into VREFN there.
    VDC steps at once between segments, except into the settled level, where it settles with tau.
    """
    errors = errors or {}
    ripples = ripples or {}
    currents = currents or {}
    time = np.arange(0, stop + STEP / 2, STEP)

    position = (time - dcgen.GRID_START) / dcgen.BIT
    index = np.floor(position + 1e-9).astype(int)
    sequence = np.append(bits(levels, replaced), 0.0)
    dcbit = sequence[np.minimum(index, END_BIT)]
    boundary = np.abs(position - np.round(position)) < 1e-9
    dcbit[boundary] = (sequence[index[boundary] - 1] + sequence[index[boundary]]) / 2

    # A sample on the first bit of a segment still belongs to the one before, as VDC is continuous
    segment = np.maximum(np.searchsorted([first for first, _ in SEGMENTS], position - 1e-9) - 1, 0)
    level_of = np.array([level for _, level in SEGMENTS])[segment]
    vdc = np.array([dcgen.ideal(level) + errors.get(level, 0.0) for level in level_of])
    step = dcgen.bit_time(SEGMENTS[SETTLED][0])
    before = SEGMENTS[SETTLED - 1][1]
    start = dcgen.ideal(before) + errors.get(before, 0.0)
    final = dcgen.ideal(dcgen.SETTLED_LEVEL) + errors.get(dcgen.SETTLED_LEVEL, 0.0)
    settling = (time >= step) & (segment == SETTLED)
    vdc[settling] = final + (start - final) * np.exp(-(time[settling] - step) / tau)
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


@pytest.mark.parametrize("low, high", [(0.1e-3, -0.05e-3), (-0.05e-3, 0.1e-3)])
def test_level_spread_in_both_orders(tmp_path, low, high):
    record(tmp_path, errors={256: low, 512: 0.02e-3, 768: high})
    result = figures(tmp_path)
    assert result["level_spread_mv"] == pytest.approx(0.15, abs=1e-3)
    assert result["level_err_mv"] == pytest.approx(0.1, abs=1e-3)


def test_a_common_offset_has_no_spread(tmp_path):
    record(tmp_path, errors={level: 0.3e-3 for level, _ in dcgen.SEGMENTS})
    result = figures(tmp_path)
    assert result["level_spread_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["level_err_mv"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("level", [511, 682])
def test_spread_takes_every_level_the_bench_runs(tmp_path, level):
    record(tmp_path, errors={level: -0.2e-3})
    result = figures(tmp_path)
    assert result["level_spread_mv"] == pytest.approx(0.2, abs=1e-3)
    assert result[f"level_{level}_err_mv"] == pytest.approx(-0.2, abs=1e-3)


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
    with pytest.raises(RuntimeError, match="257 ones"):
        figures(tmp_path)


def test_pattern_with_the_right_count_but_other_runs_fails(tmp_path):
    record(tmp_path, replaced={511: patterns.first_order(511)})
    with pytest.raises(RuntimeError, match="511 ones and differs"):
        figures(tmp_path)


def test_worst_computed_level_and_511_are_run():
    run = [level for level, _ in dcgen.SEGMENTS]
    sizes = {level: ladder.ripple(patterns.pattern(level), ladder.FASTEST_RC) for level in range(256, 769)}
    worst = max(sizes.values())
    assert 511 in run and set(dcgen.LEVELS) <= set(run)
    assert any(sizes[level] == worst for level in run)


def test_deck_runs_past_the_last_bit():
    deck = (ROOT / "benches" / "dcgen.sp").read_text()
    stop = float(re.search(r"^tran \S+ (\d+)u", deck, re.M).group(1)) * 1e-6
    assert dcgen.bit_time(END_BIT) <= stop < dcgen.bit_time(END_BIT) + 1e-6


def test_source_file_carries_the_bench_bits():
    text = (ROOT / "benches" / "dcgen_dcbit.spice").read_text()
    words = re.search(r"pwl\(([^)]*)\)", text.replace("\n+", " ")).group(1).split()
    times = np.array([float(word[:-1]) * 1e-9 for word in words[0::2]])
    values = np.array([word != "0" for word in words[1::2]], dtype=float)
    centres = dcgen.bit_time(np.arange(END_BIT)) + dcgen.BIT / 2
    centres[0] = 0.0
    read = np.interp(centres, times, values, right=values[-1])
    assert np.array_equal(read, bits())


def test_missing_column_fails(tmp_path):
    record(tmp_path, drop=("qn",))
    with pytest.raises(RuntimeError, match="no qn"):
        figures(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RuntimeError, match="dcgen.txt"):
        figures(tmp_path)


def test_short_record_fails(tmp_path):
    record(tmp_path, stop=3950e-6)
    with pytest.raises(RuntimeError, match="record"):
        figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "dcgen.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        figures(tmp_path)
