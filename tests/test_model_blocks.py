import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from duntone import block_figures, design
from duntone.block_figures import CharacterisationError


# GAIN TABLE

def sweep(gain, offset):
    # The inverting sweep: VCM less the summing node rises with the output
    out = np.linspace(1.78, 0.02, 481)
    return out, offset + (out - design.VCM) / gain(out)


def test_flat_gain_and_offset_are_read_back():
    out, error = sweep(lambda v: 2000.0, 1.5e-3)
    table, offset = block_figures.gain_table(out, error)
    assert offset == pytest.approx(1.5e-3, abs=1e-9)
    assert np.allclose(table[:, 1], 2000.0, rtol=1e-6)
    assert np.allclose(np.diff(table[:, 0]), block_figures.GRID_STEP)


def test_gain_falling_towards_the_rails_is_kept_per_level():
    levels = np.linspace(0.02, 1.78, 2001)
    gain = 3000.0 - 2000.0 * ((levels - design.VCM) / 0.88) ** 2
    error = np.concatenate(([0.0], np.cumsum(np.diff(levels) * 0.5
                                                       * (1 / gain[1:] + 1 / gain[:-1]))))
    error -= np.interp(design.VCM, levels, error) + 2e-4
    table, offset = block_figures.gain_table(levels[::-1], error[::-1])
    assert offset == pytest.approx(-2e-4, abs=1e-9)
    for level in (0.5, 0.9, 1.3):
        expected = 3000.0 - 2000.0 * ((level - design.VCM) / 0.88) ** 2
        assert np.interp(level, table[:, 0], table[:, 1]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("out, error", [
    (np.zeros(3), np.zeros(3)),
    (np.full(100, np.nan), np.linspace(0, 1, 100)),
    (np.linspace(0.8, 0.85, 100), np.linspace(0, 1e-3, 100)),
])
def test_garbled_sweeps_fail(out, error):
    with pytest.raises(CharacterisationError):
        block_figures.gain_table(out, error)


# LOOP GAIN

def two_pole(frequency, dc=5000.0, first=5e3, second=100e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_single_pole_crossover_and_margin():
    frequency = np.logspace(3, 9, 601)
    gain = 5000.0 / (1 + 1j * frequency / 5e3)
    crossing, margin = block_figures.crossover(frequency, gain, 0.5)
    assert crossing == pytest.approx(0.5 * 5000 * 5e3, rel=2e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_second_pole_takes_its_share_of_margin():
    frequency = np.logspace(3, 9, 1201)
    crossing, margin = block_figures.crossover(frequency, two_pole(frequency), 1.0)
    expected = 90 - math.degrees(math.atan(crossing / 100e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 15e6 < crossing < 25e6
    assert block_figures.unity_gain_frequency(frequency, two_pole(frequency)) == pytest.approx(crossing)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(CharacterisationError, match="never crosses"):
        block_figures.crossover(frequency, two_pole(frequency), 1.0)


# SLEW

def step_response(rate_down, rate_up):
    time = np.arange(0, 700e-9, 0.1e-9)
    out = np.full(time.size, 1.4)
    falling = (time >= 100e-9) & (time < 400e-9)
    out[falling] = np.maximum(1.4 - rate_down * (time[falling] - 100e-9), 0.4)
    rising = time >= 400e-9
    out[rising] = np.minimum(0.4 + rate_up * (time[rising] - 400e-9), 1.4)
    # The kick against the step through the feedback capacitor
    out[(time >= 100e-9) & (time < 102e-9)] += 0.2
    out[(time >= 400e-9) & (time < 402e-9)] -= 0.2
    return time, out


@pytest.mark.parametrize("down, up", [(20e6, 35e6), (35e6, 20e6)])
def test_slew_rates_in_each_direction(down, up):
    time, out = step_response(down, up)
    fall, rise = block_figures.slew_rates(time, out, (99e-9, 300e-9), (399e-9, 650e-9))
    assert fall == pytest.approx(down, rel=1e-3)
    assert rise == pytest.approx(up, rel=1e-3)


def test_an_output_that_does_not_step_fails():
    time = np.arange(0, 700e-9, 0.1e-9)
    with pytest.raises(CharacterisationError, match="steps only"):
        block_figures.slew_rates(time, np.full(time.size, 0.9), (99e-9, 300e-9), (399e-9, 650e-9))


# NETLIST AND PASSIVES

def test_gate_capacitance_reads_its_own_subcircuit():
    netlist = (".subckt ota VDDA VSS IB INP INN OUT\nxm1 d1 INN tail VSS nfet w=40 l=1.5\n.ends ota\n"
               ".subckt ota2 VDDA VSS IB INP INN OUT\nxm1 d1 INN tail VSS nfet w=80 l=3\n.ends ota2\n")
    assert block_figures.gate_capacitance(netlist, "ota2") == pytest.approx(2 / 3 * 240 * block_figures.COX)
    assert block_figures.gate_capacitance(netlist, "ota") == pytest.approx(2 / 3 * 60 * block_figures.COX)
    with pytest.raises(CharacterisationError):
        block_figures.gate_capacitance(netlist, "nokit")


def test_unit_capacitance_from_its_current():
    frequency = np.logspace(5, 7, 21)
    capacitance = 100e-15
    source = np.ones(frequency.size, dtype=complex)
    unit = 1 / (1 + 2j * np.pi * frequency * 1e3 * capacitance)
    assert block_figures.unit_capacitance(frequency, unit, source) == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(CharacterisationError):
        block_figures.unit_capacitance(frequency, unit, source * 3)


# V2'S JUMP

def jump_run(level, height, width=20e-9, step=0.1e-9):
    """V2 at a level that jumps by height at each P2 start and holds it for width."""
    time = np.arange(0, 1000e-9 + step / 2, step)
    since = (time - block_figures.JUMP_P2_START) % 250e-9
    v2 = level + np.where(since < width, height, 0.0)
    return {"time": time, "v(v2)": v2}


def interval_means(height, width_ns):
    edges = np.asarray(block_figures.JUMP_EDGES, dtype=float)
    covered = np.clip(width_ns, edges[:-1], edges[1:]) - edges[:-1]
    return height * covered / np.diff(edges)


@pytest.mark.parametrize("height", [0.2, -0.05])
def test_a_rectangular_jump_gives_its_interval_means(height):
    data = jump_run(1.1, height, width=27e-9)
    level, means = block_figures.jump_table(data["time"], data["v(v2)"])
    assert level == pytest.approx(1.1, abs=1e-12)
    assert np.allclose(means, interval_means(height, 27), atol=0.01 * abs(height))
    area = means @ np.diff(block_figures.JUMP_EDGES) * 1e-9
    assert area == pytest.approx(height * 27e-9, rel=1e-3)


def test_jump_tables_follow_the_level_in_both_directions():
    heights = {name: 0.1 * (float(name) - 0.9) for name in block_figures.JUMP_LEVELS}
    runs = {name: jump_run(float(name), height, width=10e-9) for name, height in heights.items()}
    segments, tables, miss = block_figures.jump_tables(runs)
    assert miss == pytest.approx(0, abs=1e-9)
    assert segments.shape == (len(block_figures.JUMP_EDGES) - 1, 2)
    assert segments[0, 0] == 0 and segments[-1, 1] == pytest.approx(250e-9)
    first = tables[0]
    assert np.allclose(first[:, 0], [float(name) for name in block_figures.JUMP_LEVELS], atol=1e-9)
    assert first[0, 1] == pytest.approx(-0.04, rel=1e-3)
    assert first[-1, 1] == pytest.approx(0.04, rel=1e-3)
    assert np.allclose(tables[-1][:, 1], 0.0, atol=1e-4)


@pytest.mark.parametrize("low, high", [(0.319, 1.3), (0.5, 1.247)])
def test_a_level_that_ota2_does_not_hold_is_taken_where_it_holds(low, high):
    runs = {name: jump_run(float(name), 0.1 * (float(name) - 0.9)) for name in block_figures.JUMP_LEVELS}
    runs["0.5"] = jump_run(low, -0.04)
    runs["1.3"] = jump_run(high, 0.04)
    segments, tables, miss = block_figures.jump_tables(runs)
    assert miss == pytest.approx(max(0.5 - low, 1.3 - high), abs=1e-9)
    assert tables[0][0, 0] == pytest.approx(low, abs=1e-9)
    assert tables[0][-1, 0] == pytest.approx(high, abs=1e-9)


def test_missing_or_garbled_jump_runs_fail():
    runs = {name: jump_run(float(name), 0.1) for name in block_figures.JUMP_LEVELS}
    del runs["1.3"]
    with pytest.raises(CharacterisationError, match="1.3"):
        block_figures.jump_tables(runs)
    runs["1.3"] = jump_run(1.0, 0.1)
    with pytest.raises(CharacterisationError, match="do not rise"):
        block_figures.jump_tables(runs)
    short = jump_run(0.9, 0.1)
    with pytest.raises(CharacterisationError, match="outside"):
        block_figures.jump_table(short["time"][:5000], short["v(v2)"][:5000])
    broken = short["v(v2)"].copy()
    broken[100] = math.nan
    with pytest.raises(CharacterisationError, match="not finite"):
        block_figures.jump_table(short["time"], broken)


# BENCH

def test_the_bench_refuses_to_run_outside_signoff():
    root = pathlib.Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(root / "benches" / "model.py")], env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


def test_missing_or_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot be read"):
        block_figures.read(tmp_path / "absent.txt", "time")
    (tmp_path / "garbled.txt").write_text(" time v(out)\n 0 0.9\n 1e-9 abc\n")
    with pytest.raises(CharacterisationError):
        block_figures.read(tmp_path / "garbled.txt", "time")
    (tmp_path / "other.txt").write_text(" frequency v(out)\n 1 0.9\n")
    with pytest.raises(CharacterisationError, match="time column"):
        block_figures.read(tmp_path / "other.txt", "time")
