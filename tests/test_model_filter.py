import math
import pathlib
import subprocess

import numpy as np
import pytest

from duntone import block_figures, design, filter_model, measure, resonator

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]


def ideal_params(gain2=None):
    scalars = filter_model.nominal(noise=False)
    tables = filter_model.no_jump()
    for name in ("ota1", "ota2"):
        values, table = filter_model.ideal_amplifier(name)
        scalars.update(values)
        tables.update(table)
    if gain2 is not None:
        tables["ota2.gain"] = [(0.0, gain2), (1.8, gain2)]
    return scalars, tables


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return filter_model.build(tmp_path_factory.mktemp("model"))


# FILTER RESPONSE

def test_ideal_amplifiers_give_the_design_biquad_at_f0(binary, tmp_path):
    filter_model.write_params(tmp_path / "params.txt", *ideal_params())
    settle, size = 2048, 8192
    record = filter_model.run(binary, tmp_path / "params.txt", tmp_path / "record.txt", settle + size)
    amplitude, _, _ = measure.fit_sine(record["v2"][settle:], design.F0, design.FCLK)
    tone = resonator.setting_amplitude(resonator.product_setting())
    expected = tone / 2 * design.VR * design.GAIN * abs(design.biquad(design.F0))
    assert 20 * math.log10(amplitude / expected) == pytest.approx(0, abs=0.01)


def constant_level(binary, folder, gain2):
    filter_model.write_params(folder / "params.txt", *ideal_params(gain2))
    (folder / "bits.txt").write_text("1\n")
    record = filter_model.run(binary, folder / "params.txt", folder / "record.txt", 3000,
                              bits=folder / "bits.txt")
    return record["v2"][-1] - design.VCM


# FRAME LOADING

def test_a_frame_loads_the_integer_model_words(binary, tmp_path):
    setting = resonator.tone_words(resonator.FCLK, 20e3, 0.3, 0.5)
    frame = tmp_path / "frame.txt"
    frame.write_text("".join(f"{bit}\n" for bit in filter_model.frame_bits(setting)))
    filter_model.write_params(tmp_path / "params.txt", *ideal_params())
    record = filter_model.run(binary, tmp_path / "params.txt", tmp_path / "record.txt", 600,
                              frame=frame)
    bits = "".join(str(int(bit)) for bit in record["bit"])
    _, levels, _ = resonator.run(setting, 300)
    expected = "".join("1" if level > 0 else "0" for level in levels)
    assert expected in bits

    _, levels, _ = resonator.run(resonator.product_setting(), 300)
    assert "".join("1" if level > 0 else "0" for level in levels) not in bits


def test_finite_gain_of_int2_gives_the_known_dc_error(binary, tmp_path):
    # In steady state V1 sits at V2/A2 in P2, and C_d carries it into int1's balance.
    ideal = design.GAIN * design.VR
    assert constant_level(binary, tmp_path, None) == pytest.approx(ideal, rel=1e-9)
    finite = constant_level(binary, tmp_path, 100.0)
    expected = ideal / (1 + design.C_DAMP / (design.C_FB * 100.0))
    assert finite == pytest.approx(expected, rel=1e-6)
    assert (ideal - finite) / ideal == pytest.approx(0.012346, abs=1e-5)


# AMPLIFIER SETTLING AND STATIC ERROR

@pytest.fixture(scope="module")
def settle_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    binary = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "param_file.sv"),
                    str(ROOT / "model" / "ota.sv"), str(CASES / "model_settle_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / 'model_settle_params.txt'}"],
                         capture_output=True, text=True, check=True)
    return {words[0]: float(words[2]) for words in map(str.split, run.stdout.splitlines())
            if len(words) == 3 and words[1] == "="}


def test_slew_limit_lowers_the_settled_value(settle_figures):
    # 0.3 V against slew * tau = 0.05 V: 50 ns of slew, then 10 ns of exponential
    assert settle_figures["up_slewing"] == pytest.approx(1.2 - 0.05 * math.exp(-1), abs=1e-9)
    assert settle_figures["up_slewing"] < 1.2 - 0.3 * math.exp(-6)


def test_falling_steps_take_their_own_slew_rate(settle_figures):
    # 10 V/us down: 20 ns of slew, then 40 ns of exponential
    assert settle_figures["down_slewing"] == pytest.approx(0.9 + 0.1 * math.exp(-4), abs=1e-9)


def test_a_short_phase_ends_on_the_slew_ramp(settle_figures):
    assert settle_figures["up_slew_only"] == pytest.approx(1.05, abs=1e-9)


def test_a_small_step_settles_exponentially(settle_figures):
    assert settle_figures["small_step"] == pytest.approx(0.92 - 0.02 * math.exp(-2), abs=1e-9)


def test_static_error_integrates_the_gain_table(settle_figures):
    # Trapezoids of 1/gain over 0.5 V cells, interpolated within a cell, plus the offset
    assert settle_figures["error_at_1v"] == pytest.approx(1e-3 + 1.25e-3 - 1.1e-3, rel=1e-6)
    assert settle_figures["error_at_0p5v"] == pytest.approx(1e-3 + 5e-4 - 1.1e-3, rel=1e-6)


# PARAMETER FILES

def test_a_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(filter_model.ModelError, match="cannot open"):
        filter_model.run(binary, tmp_path / "absent.txt", tmp_path / "record.txt", 10)


def test_a_garbled_parameter_file_fails_in_the_model(binary, tmp_path):
    with pytest.raises(filter_model.ModelError, match="does not read"):
        filter_model.run(binary, CASES / "model_garbled_params.txt", tmp_path / "record.txt", 10)


def test_a_parameter_file_without_a_figure_fails_in_the_model(binary, tmp_path):
    scalars, tables = ideal_params()
    filter_model.write_params(tmp_path / "params.txt", scalars, tables)
    text = (tmp_path / "params.txt").read_text().replace("ota2.tau_s", "# ota2.tau_s")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(filter_model.ModelError, match="ota2.tau_s is missing"):
        filter_model.run(binary, tmp_path / "params.txt", tmp_path / "record.txt", 10)


def test_parameter_files_are_checked_on_both_sides(tmp_path):
    scalars, tables = ideal_params()
    path = tmp_path / "params.txt"
    filter_model.write_params(path, scalars, tables)
    assert filter_model.read_params(path)[0]["c_a_units"] == design.C_INT1

    with pytest.raises(filter_model.ModelError, match="garbled"):
        filter_model.read_params(CASES / "model_garbled_params.txt")
    with pytest.raises(filter_model.ModelError, match="cannot read"):
        filter_model.read_params(tmp_path / "absent.txt")
    path.write_text(path.read_text() + "vcm 0.8\n")
    with pytest.raises(filter_model.ModelError, match="repeated"):
        filter_model.read_params(path)

    broken = dict(scalars, vcm=float("nan"))
    with pytest.raises(filter_model.ModelError, match="not finite"):
        filter_model.write_params(tmp_path / "other.txt", broken, tables)
    del broken["vcm"]
    with pytest.raises(filter_model.ModelError, match="missing"):
        filter_model.write_params(tmp_path / "other.txt", broken, tables)


# V2'S JUMP THROUGH THE LADDER

def held_level(binary, folder, deviation, segments=None):
    scalars, tables = ideal_params()
    for index, name in enumerate(filter_model.JUMP_TABLES):
        value = deviation if segments is None or index in segments else 0.0
        tables[name] = [(0.5, value), (1.3, value)]
    filter_model.write_params(folder / "params.txt", scalars, tables)
    (folder / "bits.txt").write_text("1\n")
    record = filter_model.run(binary, folder / "params.txt", folder / "record.txt", 3000,
                              bits=folder / "bits.txt")
    held = record["held"][record["hold"] > 0]
    return held[-1], record["v2"][-1]


@pytest.mark.parametrize("deviation", [2e-3, -5e-3])
def test_a_deviation_through_the_clock_moves_the_held_level_by_itself(binary, tmp_path, deviation):
    base, v2 = held_level(binary, tmp_path, 0.0)
    moved, moved_v2 = held_level(binary, tmp_path, deviation)
    assert moved_v2 == pytest.approx(v2, abs=1e-12)
    # The 2 pF returns to VCM before each track, so only part of a level reaches the hold.
    share = (base - design.VCM) / (v2 - design.VCM)
    assert moved - base == pytest.approx(share * deviation, rel=1e-3)


def test_deviations_in_and_after_p2_add_up_to_the_whole(binary, tmp_path):
    edges = np.asarray(block_figures.JUMP_EDGES, dtype=float)
    inside = {index for index in range(len(edges) - 1) if edges[index + 1] <= 122}
    after = set(range(len(edges) - 1)) - inside
    base, _ = held_level(binary, tmp_path, 0.0)
    whole, _ = held_level(binary, tmp_path, 0.01)
    during, _ = held_level(binary, tmp_path, 0.01, inside)
    later, _ = held_level(binary, tmp_path, 0.01, after)
    assert (during - base) + (later - base) == pytest.approx(whole - base, rel=1e-6)
    assert 0 < during - base < whole - base
    assert 0 < later - base < whole - base
