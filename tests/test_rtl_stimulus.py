import importlib.util
from pathlib import Path

from duntone import patterns

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl)


def rows(resets):
    return [(rst, 0, 1, 0, 0, "") for rst in resets]


def test_edges_count_from_the_third_after_a_release():
    counts = rtl.active_edges(rows([1, 0, 0, 0, 0, 1, 1, 0, 0, 0]))
    assert counts == [0, 0, 0, 1, 2, 0, 0, 0, 0, 1]


def test_memory_write_selects_while_enable_is_high():
    bits = patterns.pattern(333)
    written = rtl.write_memory(bits, 2, "w")
    assert len(written) == patterns.FRAME_BITS + 3
    select, *shifted, load, release = written
    assert select[2:4] == (1, 1) and load[2:4] == (1, 1) and release[2:4] == (1, 0)
    assert all(fields[2:4] == (0, 1) for fields in shifted)
    assert [fields[1] for fields in shifted] == [1, 0] + bits
    assert [fields[5] for fields in written] == ["w_select"] + ["w_shift"] * 1026 + ["w_load", "w_release"]


def test_random_pattern_is_fixed_by_its_seed():
    first = rtl.random_pattern()
    assert first == rtl.random_pattern()
    assert len(first) == 1024 and 400 < sum(first) < 624
