import math
import pathlib
import re

import numpy as np
import pytest

from duntone import design, measure, resonator

ONE = resonator.ONE


def record(setting, samples):
    x1, levels, model = resonator.run(setting, samples)
    return np.array(x1) / ONE, 2.0 * np.array(levels), model


@pytest.fixture(scope="module")
def product():
    return record(resonator.product_setting(), resonator.RECORD)


# PUBLISHED EXAMPLE

def test_published_example_through_the_product_datapath():
    x1, _, model = record(resonator.example_setting(), 16384)
    frequency, size, phase, _ = measure.fit_sine_frequency(x1, resonator.EXAMPLE_FCLK)
    error_ppm = (frequency / (resonator.EXAMPLE_FCLK / 1024) - 1) * 1e6
    print(f"example_freq_err_ppm = {error_ppm:.3f}")
    print(f"example_amp_err_pct = {abs(size - 1) * 100:.4f}")
    print(f"example_phase_err_deg = {abs(math.degrees(phase)):.4f}")
    assert abs(error_ppm) < 20
    assert error_ppm == pytest.approx(15.8, abs=0.5)
    assert size == pytest.approx(1.0, rel=0.01)
    assert abs(math.degrees(phase)) < 1
    assert not model.overload and not model.range


def test_amplitude_equation_on_the_example():
    assert resonator.amplitude(2 ** -7, 4.81928e-3, 0.0, 0.78539) == pytest.approx(1.0, abs=1e-4)
    assert resonator.tone_phase(2 ** -7, 4.81928e-3, 0.0, 0.78539) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("phase", [0.0, 1.0, -1.0, 3.0, -3.0])
def test_amplitude_equation_in_every_quadrant(phase):
    a1, a2 = 2 ** -6, 0.0156294
    angle = resonator.tone_angle(a1, a2)
    x1_0 = 0.8 * math.sin(phase)
    x2_0 = (0.8 * math.sin(angle + phase) - (1 - a1 * a2) * x1_0) / a1
    assert resonator.amplitude(a1, a2, x1_0, x2_0) == pytest.approx(0.8, rel=1e-9)
    assert resonator.tone_phase(a1, a2, x1_0, x2_0) == pytest.approx(phase, abs=1e-9)


def test_amplitude_equation_where_it_is_zero_over_zero():
    a1, a2 = 2 ** -6, 0.0156294
    angle = resonator.tone_angle(a1, a2)
    x1_0 = 0.8 * math.sin(-angle)
    x2_0 = -(1 - a1 * a2) * x1_0 / a1
    assert resonator.amplitude(a1, a2, x1_0, x2_0) == pytest.approx(0.8, rel=1e-9)


def test_amplitude_equation_refuses_a_dead_loop():
    with pytest.raises(ValueError):
        resonator.amplitude(2 ** -6, 0.0, 0.0, 1.0)


@pytest.mark.parametrize("fraction, phase", [(0.3, 1.0), (0.5, -2.0), (0.2, 3.0)])
def test_configuration_meets_the_amplitude_equation(fraction, phase):
    setting = resonator.tone_words(resonator.FCLK, resonator.F0, fraction, phase)
    assert resonator.setting_amplitude(setting) == pytest.approx(2 * fraction, rel=1e-6)
    a1, a2 = setting.a1_value, setting.a2_value
    assert resonator.tone_phase(a1, a2, setting.x1 / ONE, setting.x2 / ONE) == pytest.approx(
        phase, abs=1e-6)

    x1, _, _ = record(setting, 4096)
    size, fitted, _ = measure.fit_sine(x1, resonator.F0, resonator.FCLK)
    assert size == pytest.approx(2 * fraction, rel=1e-3)
    assert fitted == pytest.approx(phase, abs=1e-3)


# PRODUCT TONE

def test_product_words():
    setting = resonator.product_setting()
    assert setting.shift == 6
    assert setting.a2_value == pytest.approx(0.0156294, abs=5e-7)
    assert setting.x1 == 0
    angle = 2 * math.pi * 163 / 65536
    assert setting.x2 / ONE == pytest.approx(math.sin(angle) / 2 ** -6, rel=1e-8)


def test_product_tone_is_coherent(product):
    x1, _, model = product
    frequency, size, _, _ = measure.fit_sine_frequency(x1, resonator.FCLK)
    error_ppm = (frequency / resonator.F0 - 1) * 1e6
    print(f"product_freq_err_ppm = {error_ppm:.4f}")
    assert abs(error_ppm) < 0.1
    assert size == pytest.approx(1.0, rel=1e-3)
    assert not model.overload and not model.range


def test_bitstream_sndr_with_the_ideal_filter(product):
    _, levels, _ = product
    weight = lambda f: design.biquad(f) * design.rc_pole(f)
    filtered = measure.sndr(levels, resonator.FCLK, resonator.F0, 100e3, weight)
    brick = measure.sndr(levels, resonator.FCLK, resonator.F0, 100e3)
    print(f"ideal_filter_sndr_db = {filtered:.2f}")
    print(f"brick_wall_sndr_db = {brick:.2f}")
    assert filtered >= 64


def test_bitstream_carries_the_tone(product):
    _, levels, _ = product
    size, phase, offset = measure.fit_sine(levels, resonator.F0, resonator.FCLK)
    assert size == pytest.approx(1.0, rel=2e-3)
    assert abs(offset) < 1e-3


def test_amplitude_drift(product):
    x1, _, _ = product
    drift = measure.amplitude_drift(x1, resonator.FCLK, resonator.F0, segments=8)
    print(f"amplitude_drift_pct = {drift * 100:.5f}")
    assert drift < 1e-3


def test_model_follows_a_floating_point_recurrence():
    setting = resonator.product_setting()
    _, levels, _ = record(setting, 400)
    a1, a2 = setting.a1_value, setting.a2_value
    x1, x2 = setting.x1 / ONE, setting.x2 / ONE
    e1 = e2 = 0.0
    reference = []
    for _ in range(400):
        u = x1 - (2 - a1 * a2) * e1 + e2
        level = 2.0 if u >= 0 else -2.0
        e1, e2 = level - u, e1
        x2 -= a2 * level
        x1 += a1 * x2
        reference.append(level)
    assert np.array_equal(levels, reference)


# OVERLOAD AND RANGE

def shift_in(model, setting):
    for bit in setting.frame():
        model.clock(data=bit, enable=0)
    model.clock(enable=1)


def test_overload_is_flagged_and_cleared_by_a_reload():
    model = resonator.Resonator(resonator.raw_setting(resonator.FCLK, resonator.F0, 0.95))
    for _ in range(20000):
        model.clock(enable=1)
    assert model.overload and model.range
    assert resonator.STATE_MIN <= model.x1 <= resonator.STATE_MAX

    shift_in(model, resonator.product_setting())
    assert not model.overload and not model.range
    x1 = []
    for _ in range(16384):
        x1.append(model.x1 / ONE)
        model.clock(enable=1)
    size, phase, _ = measure.fit_sine(x1, resonator.F0, resonator.FCLK)
    assert size == pytest.approx(1.0, rel=1e-3)
    assert not model.overload and not model.range


def test_range_limit_word():
    assert resonator.RANGE_LIMIT == 4810363371
    assert resonator.RANGE_LIMIT / (resonator.FULL_SCALE * ONE) == pytest.approx(0.56, abs=1e-9)
    assert resonator.RANGE_FLAG_FRACTION < 0.567


@pytest.mark.parametrize("x1, raised", [
    (resonator.RANGE_LIMIT, 0), (resonator.RANGE_LIMIT + 1, 1),
    (-resonator.RANGE_LIMIT, 0), (-resonator.RANGE_LIMIT - 1, 1)])
def test_range_flag_at_its_threshold(x1, raised):
    product = resonator.product_setting()
    model = resonator.Resonator(resonator.Setting(product.shift, product.a2, x1, 0))
    model.step()
    assert (model.range, model.overload) == (raised, 0)


def test_range_flag_alone_at_0p58():
    model = resonator.Resonator(resonator.raw_setting(resonator.FCLK, resonator.F0, 0.58))
    for _ in range(4096):
        model.clock(enable=1)
    assert model.range and not model.overload


def test_configuration_refuses_0p6_of_full_scale():
    with pytest.raises(ValueError):
        resonator.configure(resonator.FCLK, resonator.F0, 0.6)
    resonator.configure(resonator.FCLK, resonator.F0, 0.4)


@pytest.mark.parametrize("fraction, f0, phase, shift", [
    (0.0, resonator.F0, 0.0, 6), (float("nan"), resonator.F0, 0.0, 6), (0.3, 0.0, 0.0, 6),
    (0.3, 3e6, 0.0, 6), (0.3, resonator.F0, 0.0, 15), (0.3, resonator.F0, 0.0, 16),
    (0.3, resonator.F0, float("nan"), 6), (0.3, resonator.FCLK / 70000, 0.0, 6)])
def test_configuration_refuses_bad_settings(fraction, f0, phase, shift):
    with pytest.raises(ValueError):
        resonator.configure(resonator.FCLK, f0, fraction, phase, shift)


# SWING LIMITS

def test_biquad_outputs_at_dc():
    v1, v2 = resonator.biquad_outputs(np.ones(4000))
    assert v2[-1] == pytest.approx(design.GAIN * design.VR, rel=1e-6)
    assert abs(v1[-1]) < 1e-6
    v1, v2 = resonator.biquad_outputs(-np.ones(4000))
    assert v2[-1] == pytest.approx(-design.GAIN * design.VR, rel=1e-6)


def test_biquad_outputs_carry_the_tone_and_its_step():
    clocks = np.arange(65536)
    tone = np.sin(2 * np.pi * resonator.F0 / resonator.FCLK * clocks)
    v1, v2 = resonator.biquad_outputs(tone)
    size, _, _ = measure.fit_sine(v2[8192:], resonator.F0, resonator.FCLK)
    x = np.pi * resonator.F0 / resonator.FCLK
    expected = design.VR * design.GAIN * abs(design.biquad(resonator.F0)) * x / np.sin(x)
    assert size == pytest.approx(expected, rel=1e-4)

    # V1 is the step of V2 times C_INT2 / C_IN2
    steps = np.diff(v2) * design.C_INT2 / design.C_IN2
    assert np.allclose(steps, v1[:-1], atol=1e-12)


def test_swing_bounds_take_the_tighter_side(monkeypatch):
    assert resonator.swing_bounds() == pytest.approx((0.24, 0.451), abs=1e-9)
    monkeypatch.setattr(resonator, "V1_RANGE", (0.2, 1.0))
    monkeypatch.setattr(resonator, "V1_LOWEST", 0.5)
    assert resonator.swing_bounds()[0] == pytest.approx(0.1)
    monkeypatch.setattr(resonator, "V1_RANGE", (0.2, 1.5))
    monkeypatch.setattr(resonator, "V1_LOWEST", 0.7)
    assert resonator.swing_bounds()[0] == pytest.approx(0.2)
    monkeypatch.setattr(resonator, "V2_RANGE", (0.6, 1.6))
    assert resonator.swing_bounds()[1] == pytest.approx(0.3)
    monkeypatch.setattr(resonator, "V2_RANGE", (0.1, 1.2))
    assert resonator.swing_bounds()[1] == pytest.approx(0.3)


def test_oxide_sets_the_lowest_v1():
    assert resonator.V1_LOWEST == pytest.approx(0.66)
    assert resonator.V1_LOWEST > resonator.V1_RANGE[0]


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_swing_peaks_are_the_same_for_a_tone_and_its_negative(phase):
    setting = resonator.tone_words(resonator.FCLK, resonator.F0, 0.3, phase)
    peaks = resonator.swing(setting, 8192)
    x1, _, _ = record(setting, 8192)
    assert peaks.x1 == pytest.approx(np.max(np.abs(x1)) / 2, rel=1e-9)
    assert peaks.v2 == pytest.approx(0.3 * design.VR * design.GAIN, rel=0.03)


def test_swing_of_a_larger_tone_is_larger():
    small = resonator.swing(resonator.tone_words(resonator.FCLK, 20e3, 0.2), 8192)
    large = resonator.swing(resonator.tone_words(resonator.FCLK, 20e3, 0.4), 8192)
    assert large.v2 == pytest.approx(2 * small.v2, rel=0.02)
    # the modulator's noise on V1 does not grow with the tone
    assert 1.5 * small.v1 < large.v1 < 2 * small.v1


def test_refuses_v1_past_the_oxide_limit():
    # 0.54 of full scale at 20 kHz takes V1 from 0.50 to 1.30 V
    peaks = resonator.swing(resonator.tone_words(resonator.FCLK, 20e3, 0.54), 16384)
    assert peaks.v1 == pytest.approx(0.40, abs=0.01)
    with pytest.raises(ValueError, match="V1 swings"):
        resonator.configure(resonator.FCLK, 20e3, 0.54)


def test_refuses_a_saturating_x2():
    setting = resonator.tone_words(resonator.FCLK, 70e3, 0.4, np.pi / 4)
    assert resonator.swing(setting, 16384).overload
    with pytest.raises(ValueError, match="x2 reaches"):
        resonator.configure(resonator.FCLK, 70e3, 0.4, np.pi / 4)


def test_refuses_x1_near_the_range_flag():
    with pytest.raises(ValueError, match="x1 reaches"):
        resonator.configure(resonator.FCLK, 80e3, 0.54, 0.0, shift=5)


def test_refuses_v2_past_its_range(monkeypatch):
    monkeypatch.setattr(resonator, "V1_LOWEST", 0.3)
    monkeypatch.setattr(resonator, "V1_RANGE", (0.3, 1.5))
    resonator.configure(resonator.FCLK, 1e3, 0.5)
    with pytest.raises(ValueError, match="V2 swings"):
        resonator.configure(resonator.FCLK, 1e3, 0.56)


@pytest.mark.xfail(strict=True, reason="listed miss: the preset takes V1 to 0.625 V, under the "
                   "0.66 V that xsy's boosted gate allows at 1.98 V with high MIM capacitance")
def test_configuration_accepts_the_product_tone():
    resonator.configure(resonator.FCLK, resonator.F0)


# CONFIGURATION INTERFACE

def test_frame_round_trip():
    setting = resonator.tone_words(resonator.FCLK, 20e3, 0.3, -1.2, shift=5)
    word = int("".join(str(bit) for bit in setting.frame()), 2)
    assert resonator.Setting.from_frame(word) == setting
    assert len(setting.frame()) == resonator.FRAME_BITS


def test_shifting_leaves_the_working_registers_alone():
    model = resonator.Resonator()
    reference = resonator.Resonator()
    for _ in range(resonator.RESET_STAGES):
        model.clock()
        reference.clock()
    new = resonator.tone_words(resonator.FCLK, 20e3, 0.3, 0.5)
    for bit in new.frame():
        model.clock(data=bit, enable=0)
        reference.clock(data=0, enable=0)
        assert model.state() == reference.state()
        assert (model.shift, model.a2) == (reference.shift, reference.a2)

    model.clock(enable=1)
    assert (model.shift, model.a2, model.x1, model.x2) == (new.shift, new.a2, new.x1, new.x2)
    assert (model.e1, model.e2, model.bit) == (0, 0, 0)


def test_reset_loads_the_product_setting():
    model = resonator.Resonator()
    shift_in(model, resonator.example_setting())
    model.clock(rst=1)
    setting = resonator.product_setting()
    assert (model.shift, model.a2, model.x1, model.x2) == (
        setting.shift, setting.a2, setting.x1, setting.x2)


def test_first_bits_after_reset():
    expected = (pathlib.Path(__file__).parent / "cases" / "product_bits.txt").read_text().strip()
    assert len(expected) == 200
    model = resonator.Resonator()
    for _ in range(4):
        model.clock(rst=1)
    bits = []
    for _ in range(200 + resonator.RESET_STAGES):
        model.clock()
        bits.append(str(model.bit))
    assert "".join(bits) == "0" * resonator.RESET_STAGES + expected


def test_release_holds_the_loop_and_the_frame_for_two_edges():
    model = resonator.Resonator()
    shift_in(model, resonator.example_setting())
    model.clock(rst=1)
    held = model.state() + (model.frame,)
    for _ in range(resonator.RESET_STAGES):
        model.clock(data=1, enable=0)
        assert model.state() + (model.frame,) == held
    model.clock(data=1, enable=0)
    assert model.x1 != held[1] and model.frame == ((held[-1] << 1) | 1) & (
        (1 << resonator.FRAME_BITS) - 1)


def test_enable_through_reset_loads_on_the_third_edge():
    model = resonator.Resonator()
    model.clock(rst=1, enable=1)
    for _ in range(resonator.RESET_STAGES):
        model.clock(enable=1)
    assert model.enable == 0
    model.clock(enable=1)
    product = resonator.product_setting()
    assert (model.x1, model.x2, model.enable) == (product.x1, product.x2, 1)
    model.clock(enable=1)
    assert model.x1 != product.x1


def test_rtl_presets_match_the_model():
    rtl = pathlib.Path(__file__).parent.parent / "rtl"
    core = (rtl / "resonator.sv").read_text()
    wrapper = (rtl / "resonator_cosim.sv").read_text()
    product = resonator.product_setting()
    example = resonator.example_setting()

    def preset(name):
        return int(re.search(rf"{name}_PRESET\s*=\s*\d+'s?d(\d+)", core).group(1))

    assert (preset("SHIFT"), preset("A2"), preset("X1"), preset("X2")) == (
        product.shift, product.a2, product.x1, product.x2)
    for name, example_word, product_word in (("SHIFT", example.shift, product.shift),
                                             ("A2", example.a2, product.a2),
                                             ("X2", example.x2, product.x2)):
        words = re.search(rf"{name}\s*=\s*PRESET == 1 \? \d+'s?d(\d+) : \d+'s?d(\d+);", wrapper)
        assert (int(words.group(1)), int(words.group(2))) == (example_word, product_word)
    assert example.x1 == 0 and product.x1 == 0
    limit = int(re.search(r"RANGE_LIMIT\s*=\s*36'sd(\d+)", core).group(1))
    assert limit == resonator.RANGE_LIMIT
