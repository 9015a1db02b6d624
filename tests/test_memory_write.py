import pathlib

from duntone import memory_write, patterns

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_sources_match_their_generator():
    assert (ROOT / "benches" / "memory_write.spice").read_text() == memory_write.deck()


def test_frame_shifts_for_exactly_its_bits_with_the_target_high():
    rows = memory_write.sequence()
    shifting = [clock for clock, (_, enable, _) in enumerate(rows) if not enable]
    assert len(shifting) == patterns.FRAME_BITS
    assert shifting == list(range(shifting[0], shifting[-1] + 1))
    assert all(rows[clock][2] == 1 for clock in range(shifting[0] - 1, shifting[-1] + 2))
    assert rows[-1] == (0, 1, 0)


def test_memory_b_reads_back_the_level_and_strobe_takes_its_phase():
    rows = memory_write.sequence()
    outputs = memory_write.model_outputs(rows, 2100)
    after = len(rows) + 4
    dcbits = [output[0] for output in outputs[after:after + patterns.MEMORY_BITS]]
    assert sum(dcbits) == memory_write.LEVEL
    strobes = [edge for edge in range(after, 2100) if outputs[edge - 1][1]]
    assert {edge % 4 for edge in strobes} == {(7 + memory_write.STROBE_PHASE - 1) % 4}
    assert {later - earlier for earlier, later in zip(strobes, strobes[1:])} == {4}


def test_strobe_follows_the_reset_phase_before_the_load():
    outputs = memory_write.model_outputs(memory_write.sequence(), 40)
    strobes = [edge for edge in range(1, 41) if outputs[edge - 1][1]]
    assert strobes[0] == 10
