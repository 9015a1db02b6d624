import pathlib
import re

import pytest

from duntone import ladder, patterns, resonator

RTL = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "duntone_logic.sv"


# FIRST-ORDER PATTERNS

def test_end_levels():
    assert patterns.pattern(0) == [0] * 1024
    assert patterns.pattern(1024) == [1] * 1024


@pytest.mark.parametrize("level, period", [(512, [0, 1]), (256, [0, 0, 0, 1]), (768, [0, 1, 1, 1])])
def test_simple_fractions(level, period):
    assert patterns.first_order(level) == period * (1024 // len(period))


def test_single_one_is_the_last_bit():
    bits = patterns.pattern(1)
    assert bits[1023] == 1 and sum(bits) == 1
    assert patterns.pattern(1023) == [0] + [1] * 1023


def test_reset_pattern_matches_the_rtl_preset():
    # The RTL repeats a unit from memory[1:0] up and reads from memory[1023] down.
    unit = re.search(r"MEMORY_PRESET = \{\(MEMORY_BITS / 2\)\{2'b([01]{2})\}\}", RTL.read_text())
    memory = [int(unit.group(1)[1 - index % 2]) for index in range(1024)]
    read = [memory[1023 - n] for n in range(1024)]
    assert read == patterns.RESET_PATTERN == [0, 1] * 512


@pytest.mark.parametrize("level, longest", [(64, 15), (960, 15), (1, 1023), (1023, 1023),
                                            (333, 3), (512, 1), (100, 10)])
def test_largest_run(level, longest):
    assert patterns.longest_run(patterns.first_order(level)) == longest


@pytest.mark.parametrize("level", [1, 7, 64, 333, 511, 513, 700, 960, 1017])
def test_every_window_holds_as_many_ones_as_the_count_allows(level):
    bits = patterns.first_order(level)
    ring = bits + bits
    for width in (2, 3, 16, 100, 511):
        counts = {sum(ring[start:start + width]) for start in range(1024)}
        assert max(counts) - min(counts) <= 1


def test_a_clustered_pattern_is_seen_as_clustered():
    bits = [1] * 64 + [0] * 960
    assert patterns.longest_run(bits) == 960
    assert patterns.longest_run([0] * 960 + [1] * 64) == 960


@pytest.mark.parametrize("bits, longest", [([1, 1, 0, 0, 0], 3), ([0, 0, 0, 1, 1], 3),
                                           ([1, 0, 0, 1, 1], 3), ([0, 1, 1, 0, 0], 3)])
def test_runs_are_counted_around_the_ring(bits, longest):
    assert patterns.longest_run(bits) == longest


def test_an_empty_run_fails():
    with pytest.raises(ValueError):
        patterns.longest_run([])


def test_no_run_is_longer_than_the_ratio_allows():
    for level in range(1, 1024):
        ones, zeros = level, 1024 - level
        bound = -(-max(ones, zeros) // min(ones, zeros))
        assert patterns.longest_run(patterns.first_order(level)) <= bound, level


# LEVELS IN USE

def test_count_of_ones_is_the_level():
    assert [sum(patterns.pattern(level)) for level in range(1025)] == list(range(1025))


def test_every_level_in_use_has_256_runs():
    assert {patterns.runs(patterns.pattern(level)) for level in range(256, 769)} == {256}


def test_first_order_patterns_have_a_tent_of_runs():
    assert [patterns.runs(patterns.first_order(level)) for level in (256, 384, 512, 640, 768)] == [
        256, 384, 512, 384, 256]


@pytest.mark.parametrize("bits, count", [([1, 0, 1, 1, 0], 2), ([1, 0, 0, 1], 1), ([0, 0], 0),
                                         ([1, 1], 0), ([0, 1, 0, 1], 2)])
def test_runs_wrap_around_the_ring(bits, count):
    assert patterns.runs(bits) == count


@pytest.mark.parametrize("level, period", [(256, [1, 0, 0, 0]), (512, [1, 1, 0, 0]),
                                           (768, [0, 1, 1, 1])])
def test_quarter_levels_are_regular(level, period):
    assert patterns.pattern(level) == period * 256


@pytest.mark.parametrize("level", [300, 511, 600, 767])
def test_upper_half_is_the_complement(level):
    assert patterns.pattern(level) == [1 - bit for bit in patterns.pattern(1024 - level)]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot"])
def test_ripple_of_every_level_in_use_is_within_budget(corner):
    rc = ladder.STAGE_RC[corner]
    worst = max(ladder.ripple(patterns.pattern(level), rc) for level in range(256, 769))
    assert worst <= 0.4e-3


def test_ripple_at_the_fastest_ladder():
    sizes = [ladder.ripple(patterns.pattern(level), ladder.FASTEST_RC) for level in range(256, 769)]
    assert max(sizes) <= 0.39e-3


def test_first_order_patterns_miss_the_budget_next_to_mid_scale():
    assert ladder.ripple(patterns.first_order(511), ladder.STAGE_RC["tt"]) > 1.2e-3


@pytest.mark.parametrize("level", [256, 300, 511])
def test_table_is_what_the_search_builds(level):
    assert patterns.search(level) == patterns.pattern(level)


def test_garbled_table_fails(tmp_path, monkeypatch):
    lines = patterns.TABLE.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("300 "))
    lines[index] = lines[index][:-1] + ("0" if lines[index][-1] != "0" else "1")
    garbled = tmp_path / "dcgen_patterns.txt"
    garbled.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(patterns, "TABLE", garbled)
    patterns._table.cache_clear()
    try:
        with pytest.raises(ValueError, match="line"):
            patterns.pattern(300)
    finally:
        patterns._table.cache_clear()


def test_missing_level_in_the_table_fails(tmp_path, monkeypatch):
    lines = [line for line in patterns.TABLE.read_text().splitlines() if not line.startswith("400 ")]
    short = tmp_path / "dcgen_patterns.txt"
    short.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(patterns, "TABLE", short)
    patterns._table.cache_clear()
    try:
        with pytest.raises(ValueError, match="no pattern"):
            patterns.pattern(300)
    finally:
        patterns._table.cache_clear()


@pytest.mark.parametrize("level", [-1, 1025, 2.5, "3", True, None, 512.0])
def test_bad_level_fails(level):
    with pytest.raises(ValueError):
        patterns.pattern(level)


@pytest.mark.parametrize("level", [255, 513, 300.0])
def test_search_takes_the_lower_half_alone(level):
    with pytest.raises(ValueError):
        patterns.search(level)


# FRAMES

@pytest.mark.parametrize("phase, head", [(0, [0, 0]), (1, [0, 1]), (2, [1, 0]), (3, [1, 1])])
def test_frame_carries_the_phase_first_most_significant_bit_first(phase, head):
    bits = patterns.pattern(333)
    frame = patterns.frame(bits, phase)
    assert len(frame) == patterns.FRAME_BITS == 1026
    assert frame[:2] == head and frame[2:] == bits


def test_level_frame_is_the_pattern_behind_the_phase():
    assert patterns.level_frame(256, 2) == [1, 0] + [1, 0, 0, 0] * 256


@pytest.mark.parametrize("phase", [-1, 4, 1.0, None])
def test_bad_phase_fails(phase):
    with pytest.raises(ValueError):
        patterns.frame(patterns.pattern(512), phase)


@pytest.mark.parametrize("bits", [[0] * 1023, [0] * 1025, [0] * 1023 + [2], [0] * 1023 + [None]])
def test_bad_pattern_fails(bits):
    with pytest.raises(ValueError):
        patterns.frame(bits)


# LOGIC MODEL

def released(memory=None):
    memory = memory or patterns.Memory()
    memory.clock(rst=1)
    for _ in range(resonator.RESET_STAGES):
        memory.clock(enable=1)
    return memory


def write(memory, frame):
    memory.clock(enable=1, target=1)
    for bit in frame:
        memory.clock(data=bit, enable=0, target=1)
    memory.clock(enable=1, target=1)
    return memory.dc_bit


def test_memory_reads_back_from_bit_0_on_the_loading_edge():
    memory = released()
    bits = patterns.pattern(333)
    first = write(memory, patterns.frame(bits, 1))
    read = [first]
    for _ in range(2047):
        memory.clock(enable=1)
        read.append(memory.dc_bit)
    assert read == bits + bits


def test_loop_frame_leaves_memory_alone():
    memory = released()
    bits = patterns.pattern(100)
    read = [write(memory, patterns.frame(bits))]
    for index in range(1500):
        memory.clock(data=int(index % 3 == 0), enable=int(index >= 108))
        read.append(memory.dc_bit)
    assert read == (bits + bits)[:1501]


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_strobe_rises_once_in_four_on_its_phase(phase):
    memory = released()
    write(memory, patterns.level_frame(512, phase))
    edges = 1 + 1026 + 1
    strobes = []
    for _ in range(16):
        memory.clock(enable=1)
        edges += 1
        strobes.append((edges % 4, memory.strobe))
    assert [count for count, high in strobes if high] == [phase] * 4


def test_cmp_is_taken_on_the_edge_after_strobe():
    memory = released()
    while not memory.strobe:
        memory.clock(enable=1, cmp=0)
    memory.clock(enable=1, cmp=1)
    assert memory.cmp_out == 1
    memory.clock(enable=1, cmp=0)
    assert memory.cmp_out == 1


def test_first_sample_follows_each_load_of_the_loop():
    memory = released()
    memory.clock(enable=0)
    memory.clock(enable=1)
    load = 0
    marks = []
    for edge in range(1, resonator.RECORD + 8):
        sampled = memory.strobe
        memory.clock(enable=1)
        if sampled and memory.cmp_first:
            marks.append(edge)
    assert len(marks) == 2 and marks[1] - marks[0] == resonator.RECORD
    assert 1 <= marks[0] - load <= patterns.RECORD_MARK
