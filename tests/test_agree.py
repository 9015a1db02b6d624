import math
import os
import subprocess
import sys

import numpy as np
import pytest

from duntone import agree, design, records
from duntone.records import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import agree as bench  # noqa: E402
import tone  # noqa: E402
import test_tone_post  # noqa: E402

AMPLITUDE = 0.4
V2_AMPLITUDE = 0.397
OFFSET = 0.9012
RATE = design.FCLK / 4
VDD = 1.8


def chain_record(folder, amplitude=AMPLITUDE, stop=bench.STOP, drop=(), harmonics=None,
                 v2_harmonics=None):
    """A chain record with a tone on the converter and its track line as tone.sp drives it."""
    time = np.append(np.arange(0, stop - 1e-12, 10e-9), stop)
    phase = (time - tone.RESET) % 1e-6
    track = np.where((time >= tone.RESET) & (phase < 0.5e-6), VDD, 0.0)
    adc = OFFSET + amplitude * np.sin(2 * math.pi * design.F0 * time + 1.1)
    for order, size in (harmonics or {}).items():
        adc += size * np.sin(2 * math.pi * order * design.F0 * time + 0.3 * order)
    # P1 ends 64.5 ns into each clock after reset, as clkgen's does in the tone deck.
    p1 = np.where((time - tone.RESET + 56.5e-9) % 250e-9 < 121e-9, VDD, 0.0)
    v2 = OFFSET + V2_AMPLITUDE * np.sin(2 * math.pi * design.F0 * time + 0.4)
    for order, size in (v2_harmonics or {}).items():
        v2 += size * np.sin(2 * math.pi * order * design.F0 * time - 0.5 * order)
    columns = {"time": time, "v(adc)": adc, "v(track)": track, "v(xdut.v2)": v2, "v(xdut.p1)": p1}
    names = [name for name in columns if name not in drop]
    path = folder / "tone.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path


def chain_fit(path, stop=bench.STOP, window=bench.AMPLITUDE_WINDOW):
    data = agree.read_chain(path, stop)
    held = agree.chain_held(data, VDD, tone.RESET, tone.SAMPLE_DELAY, tone.CLOCK, *window)
    return held, agree.fit_held(held, design.F0, tone.SAMPLE_RATE, agree.minimum_held(*window))


def model_record(amplitude=AMPLITUDE, clocks=tone.BITS, first_hold=0, harmonics=None,
                 v2_harmonics=None):
    """A model record as filter_model.run returns it, holding every fourth clock."""
    rows = np.arange(clocks)
    hold = ((rows - first_hold) % 4 == 0).astype(float)
    held = OFFSET + amplitude * np.sin(2 * math.pi * design.F0 * rows / design.FCLK - 0.7)
    for order, size in (harmonics or {}).items():
        held += size * np.sin(2 * math.pi * order * design.F0 * rows / design.FCLK + 0.2 * order)
    v2 = OFFSET + V2_AMPLITUDE * np.sin(2 * math.pi * design.F0 * rows / design.FCLK + 0.3)
    for order, size in (v2_harmonics or {}).items():
        v2 += size * np.sin(2 * math.pi * order * design.F0 * rows / design.FCLK - 0.1 * order)
    return {"hold": hold, "held": held, "sample": held, "v2": v2}


# CHAIN

def test_chain_fit_gives_the_known_tone(tmp_path):
    held, (amplitude, _, offset) = chain_fit(chain_record(tmp_path))
    assert held.size == 100
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-9)


def test_chain_amplitude_is_the_tone_bench_amplitude(tmp_path):
    test_tone_post.tone_record(tmp_path)
    expected = test_tone_post.figures(tmp_path)["amp_vpp"]
    end = records.read_wrdata(tmp_path / "tone.txt")["time"][-1]
    _, (amplitude, _, _) = chain_fit(tmp_path / "tone.txt", end)
    assert 2 * amplitude == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("column", ["v(adc)", "v(track)", "v(xdut.v2)", "v(xdut.p1)"])
def test_chain_record_without_a_column_fails(tmp_path, column):
    with pytest.raises(MeasurementError, match=column.replace("(", r"\(").replace(")", r"\)")):
        agree.read_chain(chain_record(tmp_path, drop=(column,)), bench.STOP)


def test_chain_record_cut_short_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ends at"):
        agree.read_chain(chain_record(tmp_path, stop=150e-6), bench.STOP)


def test_missing_or_garbled_chain_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        agree.read_chain(tmp_path / "tone.txt", bench.STOP)
    path = tmp_path / "tone.txt"
    path.write_text("time v(adc) v(track)\n0 0.9 0\n1e-9 0.9 zero\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        agree.read_chain(path, bench.STOP)


def test_chain_that_never_holds_fails(tmp_path):
    data = agree.read_chain(chain_record(tmp_path), bench.STOP)
    data["v(track)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="never holds"):
        agree.chain_held(data, VDD, tone.RESET, tone.SAMPLE_DELAY, tone.CLOCK, *bench.AMPLITUDE_WINDOW)


# MODEL

@pytest.mark.parametrize("first_hold", [0, 2])
def test_model_fit_gives_the_known_tone(first_hold):
    held = agree.model_held(model_record(first_hold=first_hold), tone.BITS, *bench.AMPLITUDE_WINDOW)
    amplitude, _, offset = agree.fit_held(held, design.F0, RATE, 90)
    assert held.size == 100
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-9)


def test_model_fit_takes_only_the_last_clocks():
    record = model_record()
    record["held"][:400] += 0.3 * np.sin(np.arange(400))
    held = agree.model_held(record, tone.BITS, *bench.AMPLITUDE_WINDOW)
    assert agree.fit_held(held, design.F0, RATE, 90)[0] == pytest.approx(AMPLITUDE, rel=1e-6)


def test_model_record_of_another_length_fails():
    with pytest.raises(MeasurementError, match=f"not {tone.BITS}"):
        agree.model_held(model_record(clocks=799), tone.BITS, *bench.AMPLITUDE_WINDOW)


def test_model_record_with_a_bad_value_fails():
    record = model_record()
    record["held"][500] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        agree.model_held(record, tone.BITS, *bench.AMPLITUDE_WINDOW)
    record = model_record()
    record["hold"][500] = 2
    with pytest.raises(MeasurementError, match="not finite"):
        agree.model_held(record, tone.BITS, *bench.AMPLITUDE_WINDOW)
    del record["held"]
    with pytest.raises(MeasurementError, match="lacks held"):
        agree.model_held(record, tone.BITS, *bench.AMPLITUDE_WINDOW)


def test_too_few_held_samples_fail():
    record = model_record()
    record["hold"][700:] = 0
    held = agree.model_held(record, tone.BITS, *bench.AMPLITUDE_WINDOW)
    with pytest.raises(MeasurementError, match="only 75 held samples"):
        agree.fit_held(held, design.F0, RATE, 90)


def test_model_fit_takes_only_its_window():
    record = model_record()
    record["held"][:400] += 0.3 * np.sin(np.arange(400))
    record["held"][800:] += 0.2
    held = agree.model_held(record, tone.BITS, 400, 800)
    assert held.size == 100
    assert agree.fit_held(held, design.F0, RATE, 90)[0] == pytest.approx(AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("first, last", [(400, 400), (800, 400), (-4, 400), (0, tone.BITS + 4), (400.0, 800)])
def test_a_window_that_is_not_inside_the_record_fails(tmp_path, first, last):
    with pytest.raises(MeasurementError):
        agree.model_held(model_record(), tone.BITS, first, last)
    data = agree.read_chain(chain_record(tmp_path), bench.STOP)
    with pytest.raises(MeasurementError):
        agree.chain_held(data, VDD, tone.RESET, tone.SAMPLE_DELAY, tone.CLOCK, first, last)


def test_minimum_held_is_nine_tenths_of_the_holds():
    assert agree.minimum_held(400, 800) == 90
    assert agree.minimum_held(400, 2000) == 360


# HARMONICS

HD2 = AMPLITUDE * 10 ** (-62 / 20)
HD3 = AMPLITUDE * 10 ** (-74 / 20)
KNOWN_THD = 10 * math.log10((HD2 ** 2 + HD3 ** 2) / AMPLITUDE ** 2)


def test_chain_harmonics_give_the_known_thd(tmp_path):
    path = chain_record(tmp_path, harmonics={2: HD2, 3: HD3})
    held = agree.chain_held(agree.read_chain(path, bench.STOP), VDD, tone.RESET, tone.SAMPLE_DELAY,
                            tone.CLOCK, 0, tone.BITS)
    fitted = agree.held_harmonics(held, design.F0, RATE, agree.minimum_held(0, tone.BITS))
    assert fitted.thd_dbc == pytest.approx(KNOWN_THD, abs=0.01)
    assert fitted.hd_dbc(2) == pytest.approx(-62, abs=0.01)
    assert fitted.hd_dbc(3) == pytest.approx(-74, abs=0.05)


def test_model_harmonics_give_the_known_thd():
    held = agree.model_held(model_record(harmonics={2: HD2, 3: HD3}), tone.BITS, 0, tone.BITS)
    fitted = agree.held_harmonics(held, design.F0, RATE, agree.minimum_held(0, tone.BITS))
    assert fitted.thd_dbc == pytest.approx(KNOWN_THD, abs=0.01)
    assert fitted.hd_dbc(2) == pytest.approx(-62, abs=0.01)


def test_a_doubled_harmonic_reads_six_db_higher():
    single = agree.model_held(model_record(harmonics={2: HD2}), tone.BITS, 0, tone.BITS)
    double = agree.model_held(model_record(harmonics={2: 2 * HD2}), tone.BITS, 0, tone.BITS)
    readings = [agree.held_harmonics(held, design.F0, RATE, 100).thd_dbc for held in (single, double)]
    assert readings[1] - readings[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_too_few_samples_for_the_harmonics_fail():
    held = agree.model_held(model_record(), tone.BITS, 400, 800)
    with pytest.raises(MeasurementError, match="only 100 held samples"):
        agree.held_harmonics(held, design.F0, RATE, 360)
    with pytest.raises(ValueError):
        agree.held_harmonics(held[:20] * math.nan, design.F0, RATE, 10)


@pytest.mark.parametrize("model, chain, expected", [(-70.0, -62.0, -8.0), (-62.0, -70.0, 8.0)])
def test_thd_difference_is_the_model_less_the_chain(model, chain, expected):
    assert agree.thd_difference_db(model, chain) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "-62"])
def test_thd_difference_of_a_missing_figure_fails(value):
    with pytest.raises(MeasurementError):
        agree.thd_difference_db(value, -62.0)
    with pytest.raises(MeasurementError):
        agree.thd_difference_db(-62.0, value)


# V2 AT THE CLOCK RATE

V2_HD2 = V2_AMPLITUDE * 10 ** (-70 / 20)
V2_HD3 = V2_AMPLITUDE * 10 ** (-80 / 20)
V2_THD = 10 * math.log10((V2_HD2 ** 2 + V2_HD3 ** 2) / V2_AMPLITUDE ** 2)


def test_chain_v2_gives_the_known_harmonics(tmp_path):
    path = chain_record(tmp_path, v2_harmonics={2: V2_HD2, 3: V2_HD3})
    data = agree.read_chain(path, bench.STOP)
    v2 = agree.chain_v2(data, VDD, tone.RESET, tone.V2_LEAD, tone.CLOCK, *bench.THD_WINDOW)
    assert v2.size == 1600
    fitted = agree.held_harmonics(v2, design.F0, design.FCLK, 1600)
    assert fitted.amplitude == pytest.approx(V2_AMPLITUDE, rel=1e-4)
    assert fitted.thd_dbc == pytest.approx(V2_THD, abs=0.05)
    assert fitted.hd_dbc(2) == pytest.approx(-70, abs=0.05)


def test_model_v2_gives_the_known_harmonics():
    record = model_record(v2_harmonics={2: V2_HD2, 3: V2_HD3})
    v2 = agree.model_v2(record, tone.BITS, *bench.THD_WINDOW)
    fitted = agree.held_harmonics(v2, design.F0, design.FCLK, 1600)
    assert fitted.thd_dbc == pytest.approx(V2_THD, abs=0.01)
    assert fitted.hd_dbc(3) == pytest.approx(-80, abs=0.01)


def test_model_v2_takes_only_its_window():
    record = model_record()
    record["v2"][:400] += 0.3
    v2 = agree.model_v2(record, tone.BITS, 400, tone.BITS)
    assert v2.size == tone.BITS - 400
    assert agree.held_harmonics(v2, design.F0, design.FCLK, 1600).offset == pytest.approx(OFFSET, abs=1e-9)


def test_chain_v2_with_a_missing_phase_fails(tmp_path):
    data = agree.read_chain(chain_record(tmp_path), bench.STOP)
    gap = (data["time"] > 300e-6) & (data["time"] < 300.6e-6)
    data["v(xdut.p1)"] = np.where(gap, VDD, data["v(xdut.p1)"])
    with pytest.raises(MeasurementError, match="P1 phases"):
        agree.chain_v2(data, VDD, tone.RESET, tone.V2_LEAD, tone.CLOCK, *bench.THD_WINDOW)


def test_chain_v2_beyond_the_record_fails(tmp_path):
    data = agree.read_chain(chain_record(tmp_path), bench.STOP)
    with pytest.raises(MeasurementError, match="beyond"):
        agree.chain_v2(data, VDD, tone.RESET, tone.V2_LEAD, tone.CLOCK, 400, tone.BITS + 4)


def test_model_v2_missing_or_garbled_fails():
    record = model_record()
    record["v2"][900] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        agree.model_v2(record, tone.BITS, *bench.THD_WINDOW)
    with pytest.raises(MeasurementError, match="not 2000"):
        agree.model_v2(model_record(clocks=1999), tone.BITS, *bench.THD_WINDOW)
    del record["v2"]
    with pytest.raises(MeasurementError, match="lacks v2"):
        agree.model_v2(record, tone.BITS, *bench.THD_WINDOW)


# DIFFERENCE

@pytest.mark.parametrize("model, chain, expected", [
    (0.404, 0.400, 1.0),
    (0.396, 0.400, 1.0),
    (0.400, 0.404, 0.4 / 0.404),
    (0.400, 0.396, 0.4 / 0.396),
])
def test_difference_is_taken_against_the_chain(model, chain, expected):
    assert agree.difference_pct(model, chain) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -0.4, math.nan, math.inf, None])
def test_difference_of_a_missing_amplitude_fails(value):
    with pytest.raises(MeasurementError):
        agree.difference_pct(value, 0.4)
    with pytest.raises(MeasurementError):
        agree.difference_pct(0.4, value)


def test_unequal_fitted_amplitudes_in_both_orders(tmp_path):
    _, (chain_amplitude, _, _) = chain_fit(chain_record(tmp_path))
    for model_amplitude, expected in ((0.402, 0.5), (0.398, 0.5)):
        held = agree.model_held(model_record(model_amplitude), tone.BITS, *bench.AMPLITUDE_WINDOW)
        fitted = agree.fit_held(held, design.F0, RATE, 90)[0]
        assert agree.difference_pct(fitted, chain_amplitude) == pytest.approx(expected, rel=1e-5)


# DECK AND BENCH

def test_flat_deck_reads_in_every_include():
    lines = bench.flat_deck(bench.TONE_DECK)
    text = "\n".join(lines)
    assert not any(line.lower().lstrip().startswith(".include") for line in lines)
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/cosim/resonator_cosim.so"' in text
    assert {"chain", "adc_load", "resonator_logic"} <= bench.subcircuits(lines)
    assert "vrefp refp 0 {vrefp}" in text
    assert f"tran 20n {bench.STOP * 1e6:.4f}u 0 20n" in text


def test_deck_that_holds_a_netlist_cell_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt chain A B\n.ends\n")
    with pytest.raises(bench.CharacterisationError, match="chain"):
        bench.chain_deck(tmp_path, netlist)


def test_bench_outside_signoff_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "agree.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "amp_diff_pct" not in result.stdout
    assert "not set" in result.stderr
