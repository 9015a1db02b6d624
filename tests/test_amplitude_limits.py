import importlib.util
import math
import re
from pathlib import Path

import pytest

from duntone import resonator

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("amplitude_limits",
                                              ROOT / "scripts" / "amplitude_limits.py")
limits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(limits)


def documented_rows():
    doc = (ROOT / "doc" / "logic.md").read_text()
    block = doc.split(limits.BEGIN)[1].split(limits.END)[0]
    rows = []
    for line in block.splitlines():
        match = re.match(r"^\| ([\d.]+) \| (\d+) \| (\d+) \| ([\d.]+) \| ([^|]+) \|$", line)
        if match:
            rows.append((float(match.group(1)), int(match.group(3)), float(match.group(4))))
    return rows


ROWS = documented_rows()


def frequency(kilohertz):
    """The documented frequency, with the product tone given to two decimals."""
    if abs(kilohertz * 1e3 - resonator.F0) < 10:
        return resonator.F0
    return kilohertz * 1e3


def test_the_table_covers_the_band():
    assert len(ROWS) == len(limits.TONES)
    assert [(frequency(f), shift) for f, shift, _ in ROWS] == [
        (f0, shift) for f0, shift in limits.TONES]


# FREQUENCY SWEEP

@pytest.mark.parametrize("kilohertz, shift, amplitude", ROWS)
def test_documented_limit_is_accepted_and_holds(kilohertz, shift, amplitude):
    f0 = frequency(kilohertz)
    for phase in limits.PHASES:
        setting = resonator.configure(resonator.FCLK, f0, amplitude, phase, shift)
        clocks = 2 * resonator.check_clocks(setting)
        assert resonator.swing_problems(setting, clocks, margins=False) == []


@pytest.mark.parametrize("kilohertz, shift, amplitude", ROWS)
def test_one_step_above_the_limit_is_refused(kilohertz, shift, amplitude):
    f0 = frequency(kilohertz)
    with pytest.raises(ValueError):
        for phase in limits.PHASES:
            resonator.configure(resonator.FCLK, f0, amplitude + limits.STEP, phase, shift)


# SCRIPT

def test_largest_finds_a_known_threshold(monkeypatch):
    monkeypatch.setattr(limits, "accepted",
                        lambda f0, shift, amplitude: None if amplitude < 0.3126 else "V2 swings")
    amplitude, reason = limits.largest(resonator.F0, 6)
    assert amplitude == pytest.approx(0.31)
    assert limits.bound(reason) == "V2"


def test_largest_fails_when_nothing_or_everything_is_accepted(monkeypatch):
    monkeypatch.setattr(limits, "accepted", lambda f0, shift, amplitude: "V1 swings")
    with pytest.raises(ValueError):
        limits.largest(resonator.F0, 6)
    monkeypatch.setattr(limits, "accepted", lambda f0, shift, amplitude: None)
    with pytest.raises(ValueError):
        limits.largest(resonator.F0, 6)


def test_an_unknown_refusal_fails():
    assert limits.bound("x2 reaches 8.000, beyond 7.000") == "x2 (saturation)"
    with pytest.raises(ValueError):
        limits.bound("something else")


def test_write_needs_the_markers(tmp_path, monkeypatch):
    doc = tmp_path / "logic.md"
    doc.write_text("# Resonator logic\n\nno table here\n")
    monkeypatch.setattr(limits, "DOC", doc)
    monkeypatch.setattr(limits, "table", lambda: "| a |")
    assert limits.main(["--write"]) == 1
    doc.write_text(f"before\n{limits.BEGIN}\n| old |\n{limits.END}\nafter\n")
    assert limits.main(["--write"]) == 0
    assert doc.read_text() == f"before\n{limits.BEGIN}\n| a |\n{limits.END}\nafter\n"


def test_phases_cover_half_a_turn():
    assert limits.PHASES[0] == 0 and max(limits.PHASES) < math.pi
