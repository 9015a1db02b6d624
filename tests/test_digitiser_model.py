import math

import numpy as np
import pytest

from duntone import design, digitise, digitiser_model, patterns
from duntone.digitise import DigitiseError
from duntone.filter_model import ModelError

RC = 20e-6
CLOCK = 1 / design.FCLK
STEP = 2 * (design.VREFP - design.VREFN) / digitise.PATTERN_BITS   # AIN-referred


def params(path, edge_step=0.0, trips=((0.5, 0.0), (1.3, 0.0)), hysteresis=0.0, noise=0.0,
           taus=(RC, RC, RC)):
    scalars = {"vcm": design.VCM, "vrefp": design.VREFP, "vrefn": design.VREFN, "noise_scale": 1.0,
               "seed": 3, **digitiser_model.timing(),
               "dcgen.tau1_s": taus[0], "dcgen.tau2_s": taus[1], "dcgen.tau21_s": taus[2],
               "dcgen.edge_step_v": edge_step, "cmp.ain_gain": digitise.AIN_GAIN,
               "cmp.hysteresis_v": hysteresis, "cmp.noise_v": noise}
    digitiser_model.write_params(path, scalars, {"cmp.trip": list(trips)})
    return path


def sine(amplitude=0.39, size=digitise.WINDOW, harmonics=()):
    """AIN at the window's samples, with harmonics as (order, amplitude in volts, phase)."""
    phase = 2 * math.pi * design.F0 / digitise.SAMPLE_RATE * np.arange(size) + 0.3
    ain = design.VCM + amplitude * np.sin(phase)
    for order, size_v, shift in harmonics:
        ain += size_v * np.sin(order * phase + shift)
    return ain


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return digitiser_model.build(tmp_path_factory.mktemp("digitiser"), passes=2)


# LADDER

def test_equal_stages_give_the_golden_ratio_modes():
    slow, fast = digitiser_model.ladder_modes(RC, RC, RC)
    assert slow == pytest.approx((3 + math.sqrt(5)) / 2 * RC, rel=1e-9)
    assert fast == pytest.approx((3 - math.sqrt(5)) / 2 * RC, rel=1e-9)


def test_a_step_settles_through_both_modes():
    slow, fast = digitiser_model.ladder_modes(RC, RC, RC)
    ladder = digitiser_model.Ladder(RC, RC, RC)
    ladder.drive(1.0)
    for time in (0.2 * fast, fast, slow, 3 * slow):
        expected = 1 - (slow * math.exp(-time / slow) - fast * math.exp(-time / fast)) / (slow - fast)
        ladder_now = digitiser_model.Ladder(RC, RC, RC)
        ladder_now.drive(1.0)
        assert ladder_now.advance(time)[1] == pytest.approx(expected, abs=1e-12)


def test_a_pattern_gives_its_mean_and_the_ripple_of_its_fundamental():
    # k = 256 is 0001 repeated: 0.7 V, and a 1 MHz fundamental of (1.6 V / pi) sin(pi / 4)
    # through 1 / |1 + 3 sRC + (sRC)^2|, 45.6 uV peak to peak with RC = 20 us.
    ladder = digitiser_model.Ladder(RC, RC, RC, start=0.7)
    bits = patterns.pattern(256)[:4]
    points = []
    for period in range(1600):
        for bit in bits:
            ladder.drive(design.VREFP if bit else design.VREFN)
            for _ in range(5):
                vdc = ladder.advance(CLOCK / 5)[1]
                if period >= 1200:
                    points.append(vdc)
    points = np.array(points)
    assert points.mean() == pytest.approx(0.7, abs=2e-6)
    assert np.ptp(points) == pytest.approx(45.6e-6, rel=0.15)


def response(frequency, tau1, tau2, tau21):
    """source / VDC and MID / VDC of two lumped stages."""
    s = 2j * math.pi * np.asarray(frequency)
    tau12 = tau1 * tau2 / tau21
    return 1 + (tau1 + tau12 + tau2) * s + tau1 * tau2 * s * s, 1 + tau2 * s


@pytest.mark.parametrize("taus", [(18e-6, 24e-6, 21e-6), (24e-6, 18e-6, 30e-6)])
def test_the_ladder_constants_are_found_from_its_response(taus):
    frequency = np.logspace(1, 6, 60)
    source, mid = response(frequency, *taus)
    found, misfit = digitiser_model.ladder_constants(frequency, np.ones_like(source), mid, source)
    assert [found["tau1"], found["tau2"], found["tau21"]] == pytest.approx(taus, rel=1e-6)
    assert misfit < 1e-9


def test_a_garbled_ladder_response_fails():
    frequency = np.logspace(1, 6, 60)
    source, mid = response(frequency, RC, RC, RC)
    vdc = np.ones_like(source)
    with pytest.raises(ModelError):
        digitiser_model.ladder_constants(frequency[:4], vdc[:4], mid[:4], source[:4])
    broken = mid.copy()
    broken[10] = np.nan
    with pytest.raises(ModelError):
        digitiser_model.ladder_constants(frequency, vdc, broken, source)
    with pytest.raises(ModelError):
        digitiser_model.ladder_constants(frequency, vdc, np.conj(mid), np.conj(source))


# LEVEL ERROR FROM THE EDGES

def test_edges_are_counted_around_the_ring():
    assert digitiser_model.edges(patterns.RESET_PATTERN) == 1024
    assert digitiser_model.edges(patterns.pattern(512)) == 512
    assert digitiser_model.edges(patterns.pattern(256)) == 512
    assert digitiser_model.edges(patterns.pattern(768)) == 512
    assert digitiser_model.edges([1, 1, 0, 0]) == 2


def test_the_edge_step_gives_back_the_level_errors():
    jump = -2.0e-6
    errors = {k: jump * RC * digitiser_model.edges(patterns.pattern(k)) / (1024 * CLOCK)
              for k in (256, 512, 768)}
    assert errors[512] == pytest.approx(errors[256])
    step, misfit = digitiser_model.edge_step(errors, RC)
    assert step == pytest.approx(jump, rel=1e-9)
    assert misfit == pytest.approx(0, abs=1e-12)


def test_the_edge_step_refuses_a_level_error_that_is_not_a_number():
    with pytest.raises(ModelError):
        digitiser_model.edge_step({256: -7e-5, 512: math.nan}, RC)
    with pytest.raises(ModelError):
        digitiser_model.edge_step({}, RC)
    with pytest.raises(ModelError):
        digitiser_model.edge_step({0: 1e-5}, RC)


# TEST PROGRAM

def test_the_levels_cover_the_references_with_their_margin():
    references = (design.VREFP, design.VREFN, design.VCM)
    assert digitise.covering(0.5, 1.3, 12e-3, *references) == list(range(248, 777))
    assert digitise.covering(0.5, 1.3, 0.0, *references) == list(range(256, 769))
    with pytest.raises(DigitiseError):
        digitise.covering(1.3, 0.5, 0.0, design.VREFP, design.VREFN, design.VCM)
    with pytest.raises(DigitiseError):
        digitise.covering(0.0, 1.3, 0.0, design.VREFP, design.VREFN, design.VCM)


def test_the_wait_follows_the_slow_mode():
    slow, fast = digitiser_model.ladder_modes(RC, RC, RC)
    step = STEP / 2
    clocks = math.ceil(slow * math.log(step * slow / (slow - fast) / (step / 8)) / CLOCK)
    expected = -(-clocks // 4) * 4
    assert digitise.settle_clocks(step, slow, fast, step / 8) == expected
    assert digitise.settle_clocks(-step, slow, fast, step / 8) == expected
    assert digitise.settle_clocks(0.2, slow, fast, step / 8) > 3 * expected
    assert digitise.settle_clocks(step / 16, slow, fast, step / 8) == 0
    with pytest.raises(DigitiseError):
        digitise.settle_clocks(step, fast, slow, step / 8)


# DCGEN MODULE

def strobes_in_python(taus, sequence, edge_step, timing):
    """VDC at every STROBE of a bit sequence, one bit a clock, through the Python ladder."""
    ladder = digitiser_model.Ladder(*taus, start=(design.VREFP + design.VREFN) / 2, edge_step=edge_step)
    ladder.sw = design.VREFN
    now = 0.0
    found = []
    for clock, bit in enumerate(sequence):
        start = clock * timing["clock_s"]
        if clock % 4 == 0:
            ladder.advance(start + timing["strobe_s"] - now)
            now = start + timing["strobe_s"]
            found.append(ladder.state[1])
        level = design.VREFP if bit else design.VREFN
        if level != ladder.sw:
            ladder.advance(start + timing["bit_edge_s"] - now)
            now = start + timing["bit_edge_s"]
            ladder.drive(level)
    return np.array(found)


@pytest.mark.parametrize("edge_step", [0.0, -3e-6])
def test_the_ladder_module_follows_a_step_from_reset(binary, tmp_path, edge_step):
    taus = (18e-6, 24e-6, 21e-6)
    wait = 402                     # the window starts on a STROBE
    window = 256
    first = params(tmp_path / "a.txt", edge_step=edge_step, taus=taus)
    runs = digitiser_model.run(binary, [first, first], tmp_path, sine(size=2048), [300], [wait],
                               window=window)
    summary = runs[0][1]

    # Reset's pattern while the new one is written, then the new one from its bit 0
    start = 1026 + wait
    sequence = [patterns.RESET_PATTERN[n % 1024] for n in range(1026)]
    sequence += [patterns.pattern(300)[n % 1024] for n in range(start - 1026 + 4 * window)]
    vdc = strobes_in_python(taus, sequence, edge_step, digitiser_model.timing())[start // 4:]
    assert summary["wait"][0] == wait
    assert summary["mean"][0] == pytest.approx(vdc.mean(), abs=1e-9)
    assert summary["low"][0] == pytest.approx(vdc.min(), abs=1e-9)
    assert summary["high"][0] == pytest.approx(vdc.max(), abs=1e-9)


def test_the_edge_step_moves_the_mean_by_its_charge(binary, tmp_path):
    jump = -2e-6
    paths = [params(tmp_path / "plain.txt"), params(tmp_path / "edges.txt", edge_step=jump)]
    runs = digitiser_model.run(binary, paths, tmp_path, sine(size=2048), [512], [8000], window=1024)
    shift = runs[1][1]["mean"][0] - runs[0][1]["mean"][0]
    assert shift == pytest.approx(jump * RC * design.FCLK / 2, rel=0.01)   # an edge every other clock


# CMP MODULE

def test_the_comparator_keeps_its_trip_error_and_hysteresis(binary, tmp_path):
    # Trip errors of 1.8 mV at 0.9 V and 3.2 mV at 1.3 V by interpolation, 0.6 mV of hysteresis.
    # Levels 512 and 768 repeat their patterns every STROBE, so VDC is the same at each.
    trips = ((0.5, 1.0e-3), (1.1, 2.2e-3), (1.5, 4.2e-3))
    offsets = np.array([0.6, 0.15, -0.15, -0.45, -0.15, 0.15, 0.45, 0.15]) * 1e-3
    expected = [1, 1, 1, 0, 0, 0, 1, 1]
    ain = np.concatenate([0.9 + 1.8e-3 + offsets, 1.3 + 3.2e-3 + offsets] * 64)
    path = params(tmp_path / "p.txt", trips=trips, hysteresis=0.6e-3)
    runs = digitiser_model.run(binary, [path, path], tmp_path, ain, [512, 768], [8000, 8000], window=1024)
    decisions = runs[0][0]
    assert list(decisions[0][:8]) == expected
    assert list(decisions[0][8:16]) == [1] * 8
    assert list(decisions[1][:8]) == [0] * 8
    assert list(decisions[1][8:16]) == expected
    assert np.array_equal(decisions[:, :16], decisions[:, 16:32])


def test_the_comparator_noise_is_sampled_at_every_decision(binary, tmp_path):
    quiet = params(tmp_path / "quiet.txt")
    noisy = params(tmp_path / "noisy.txt", noise=1e-3)
    ain = np.full(1024, design.VCM + 0.3e-3)
    runs = digitiser_model.run(binary, [quiet, noisy], tmp_path, ain, [512], [8000], window=1024)
    assert runs[0][0].sum() == 1024
    share = runs[1][0].mean()
    assert 0.5 < share < 0.74      # 0.62 for 0.3 mV against 1 mV rms


# RUN FILES

def test_a_garbled_decision_file_fails(tmp_path):
    good = "0 300 " + "01" * 8 + "\n"
    (tmp_path / "d.txt").write_text(good)
    assert digitiser_model.read_decisions(tmp_path / "d.txt", 1, [300], 16)[0].sum() == 8
    for text in ("0 301 " + "01" * 8 + "\n", "0 300 " + "02" * 8 + "\n", "0 300 " + "01" * 7 + "\n", ""):
        (tmp_path / "d.txt").write_text(text)
        with pytest.raises(ModelError):
            digitiser_model.read_decisions(tmp_path / "d.txt", 1, [300], 16)
    with pytest.raises(ModelError):
        digitiser_model.read_decisions(tmp_path / "missing.txt", 1, [300], 16)


def test_a_garbled_summary_fails(tmp_path):
    (tmp_path / "s.txt").write_text("0 300 400 0.73 0.72 0.74\n")
    assert digitiser_model.read_summary(tmp_path / "s.txt", 1, [300])[0]["wait"][0] == 400
    for text in ("0 300 400 0.73 0.72\n", "0 301 400 0.73 0.72 0.74\n", "0 300 400 nan 0.72 0.74\n"):
        (tmp_path / "s.txt").write_text(text)
        with pytest.raises(ModelError):
            digitiser_model.read_summary(tmp_path / "s.txt", 1, [300])


# FIGURES

LEVELS = digitise.covering(0.5, 1.3, 12e-3, design.VREFP, design.VREFN, design.VCM)


def decisions(ain, trip):
    """Decisions of a comparator whose trip point moves by trip(AIN)."""
    edges = np.array([digitise.threshold(k, design.VREFP, design.VREFN, design.VCM) for k in LEVELS])
    return (ain[np.newaxis, :] > edges[:, np.newaxis] + trip(ain)[np.newaxis, :]).astype(int)


def test_a_gain_error_gives_its_amplitude_error():
    ain = sine(harmonics=((3, 0.39e-3, 0.2),))
    result = digitiser_model.figures(decisions(ain, lambda v: 0.002 * (v - design.VCM)), LEVELS, ain,
                                     design.VREFP, design.VREFN, design.VCM)
    assert result["amp_err_pct"] == pytest.approx(0.2, abs=0.02)
    assert result["ref_thd_dbc"] == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("harmonic, above", [(0.0, True), (-1.233e-3, False)])
def test_a_bow_sets_the_thd_against_the_reference_in_either_order(harmonic, above):
    # A bow of 1.6 mV at the peaks is 0.8 mV at twice the tone, -53.8 dBc of 0.39 V. The second
    # case gives AIN 1.233 mV of its own (-50 dBc) in the opposite phase, which the bow reduces to
    # 0.433 mV (-59.1 dBc).
    ain = sine(harmonics=((2, harmonic, math.pi / 2), (3, 0.039e-3, 0.2)))
    bow = lambda v: 1.6e-3 * ((v - design.VCM) / 0.39) ** 2   # noqa: E731
    result = digitiser_model.figures(decisions(ain, bow), LEVELS, ain, design.VREFP, design.VREFN,
                                     design.VCM)
    if above:
        assert result["hd2_dbc"] == pytest.approx(-53.8, abs=0.6)
        assert result["thd_dbc"] > result["ref_thd_dbc"]
    else:
        assert result["ref_thd_dbc"] == pytest.approx(-50.0, abs=0.1)
        assert result["hd2_dbc"] == pytest.approx(-59.1, abs=1.0)
        assert result["thd_dbc"] < result["ref_thd_dbc"]
    assert result["thd_diff_db"] == pytest.approx(abs(result["thd_dbc"] - result["ref_thd_dbc"]))
    assert result["thd_diff_db"] > 5


def test_figures_refuse_a_window_that_does_not_match():
    ain = sine()
    table = decisions(ain, lambda v: 0 * v)
    with pytest.raises(DigitiseError):
        digitiser_model.figures(table[:, :512], LEVELS, ain, design.VREFP, design.VREFN, design.VCM)
    with pytest.raises(DigitiseError):
        digitiser_model.figures(table[:100], LEVELS[:100], ain, design.VREFP, design.VREFN, design.VCM)
