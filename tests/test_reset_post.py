import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

MODEL = reset.model_bits()


def started(start):
    return ("0" * start + MODEL)[:reset.RECORDED]


def test_model_bits_are_the_product_tone():
    assert len(MODEL) == reset.RECORDED
    assert set(MODEL) == {"0", "1"}
    assert 0.3 < MODEL.count("1") / len(MODEL) < 0.7


# RELEASE OFFSETS

def test_release_before_the_edge_steps_on_the_third_edge():
    on_time = started(reset.resonator.RESET_STAGES)
    assert reset.release_errors(-5e-9, on_time, on_time, MODEL) == 0
    late = started(reset.resonator.RESET_STAGES + 1)
    assert reset.release_errors(-5e-9, late, late, MODEL) > 100


def test_release_after_the_edge_steps_one_edge_later():
    late = started(reset.resonator.RESET_STAGES + 1)
    assert reset.release_errors(5e-9, late, late, MODEL) == 0
    early = started(reset.resonator.RESET_STAGES)
    assert reset.release_errors(5e-9, early, early, MODEL) > 100


def test_a_release_without_synchroniser_fails():
    direct = started(0)
    assert reset.release_errors(-5e-9, direct, direct, MODEL) > 100
    assert reset.release_errors(0.0, direct, direct, MODEL) > 100


@pytest.mark.parametrize("extra", [0, 1])
def test_inside_the_window_either_edge_is_accepted(extra):
    bits = started(reset.resonator.RESET_STAGES + extra)
    assert reset.release_errors(0.2e-9, bits, bits, MODEL) == 0
    assert reset.release_errors(-0.2e-9, bits, bits, MODEL) == 0


def test_the_better_start_counts_whichever_comes_first():
    # One bit off for a start on the third edge, many for the fourth, and the other way round
    third = started(reset.resonator.RESET_STAGES)
    fourth = started(reset.resonator.RESET_STAGES + 1)
    flipped = third[:300] + ("1" if third[300] == "0" else "0") + third[301:]
    assert reset.release_errors(0.0, flipped, third, MODEL) == 1
    flipped = fourth[:300] + ("1" if fourth[300] == "0" else "0") + fourth[301:]
    assert reset.release_errors(0.0, fourth, flipped, MODEL) == 1


def test_the_wrapper_is_checked_as_well_as_the_core():
    bits = started(reset.resonator.RESET_STAGES)
    wrong = bits[:-5] + "x" * 5
    assert reset.release_errors(-60e-9, bits, wrong, MODEL) == 5
    assert reset.release_errors(-60e-9, wrong, bits, MODEL) == 5


@pytest.mark.parametrize("length", [0, reset.RECORDED - 1, reset.RECORDED + 1])
def test_a_record_of_another_length_fails(length):
    bits = started(reset.resonator.RESET_STAGES)
    with pytest.raises(ValueError):
        reset.release_errors(-5e-9, bits[:length] if length <= len(bits) else bits + "0", bits, MODEL)
    with pytest.raises(ValueError):
        reset.release_errors(-5e-9, bits, bits[:length] if length <= len(bits) else bits + "0", MODEL)
