import math

import numpy as np
import pytest

from duntone import filter_model

RATE = 4e6
SIZE = 65536
TONE = 163 * RATE / SIZE
AMPLITUDE = 0.4


def sine(cycles, amplitude=AMPLITUDE, phase=0.3):
    n = np.arange(SIZE)
    return amplitude * np.sin(2 * np.pi * cycles * n / SIZE + phase)


def known_record():
    # Second harmonic at -60 dBc, third at -70 dBc, and an in-band spur at -66 dBc in bin 1000
    # standing for noise; a spur beyond 100 kHz (bin 3000) is outside the SNDR band.
    return (0.9 + sine(163) + sine(326, AMPLITUDE * 1e-3, 1.0) + sine(489, AMPLITUDE * 10 ** -3.5, 2.0)
            + sine(1000, AMPLITUDE * 10 ** -3.3, 0.5) + sine(3000, AMPLITUDE * 1e-2, 0.1))


def test_known_record_gives_its_sndr_thd_and_no_slip():
    figures = filter_model.tone_figures(known_record())
    thd = 10 * math.log10(1e-6 + 1e-7)
    sndr = -10 * math.log10(1e-6 + 1e-7 + 10 ** -6.6)
    assert figures["thd_dbc"] == pytest.approx(thd, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(sndr, abs=1e-6)
    assert figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-6)
    # The spurs pull the frequency fit a little, far inside the 1e-3 cycle limit
    assert abs(figures["slip_cycles"]) < 1e-5


def test_doubled_harmonic_moves_thd_by_six_db():
    record = known_record() + sine(326, AMPLITUDE * 1e-3, 1.0)
    thd = 10 * math.log10(4e-6 + 1e-7)
    assert filter_model.tone_figures(record)["thd_dbc"] == pytest.approx(thd, abs=1e-6)


@pytest.mark.parametrize("slip", [4e-4, -4e-4])
def test_slip_is_measured_with_its_sign(slip):
    figures = filter_model.tone_figures(
        0.9 + sine(163 + slip), rate=RATE, frequency=TONE)
    assert figures["slip_cycles"] == pytest.approx(slip, rel=1e-3)


@pytest.mark.parametrize("slip", [2e-3, -2e-3])
def test_a_slipping_tone_is_refused(slip):
    with pytest.raises(filter_model.ModelError, match="slips"):
        filter_model.tone_figures(0.9 + sine(163 + slip))


@pytest.mark.parametrize("record", [
    np.full(SIZE, np.nan),
    np.zeros(8),
    "not a record",
    np.zeros((2, SIZE)),
])
def test_garbled_records_fail(record):
    with pytest.raises(ValueError):
        filter_model.tone_figures(record)


def test_a_record_without_a_tone_fails():
    with pytest.raises(ValueError):
        filter_model.tone_figures(np.full(SIZE, 0.9))


def test_model_records_are_checked(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0.9 0.9 0.9 0 0.9 1 0\n" * 3)
    assert filter_model.read_record(path, 3)["v2"].tolist() == [0.9] * 3
    with pytest.raises(filter_model.ModelError, match="shape"):
        filter_model.read_record(path, 4)
    path.write_text("0.9 0.9 nan 0 0.9 1 0\n" * 3)
    with pytest.raises(filter_model.ModelError):
        filter_model.read_record(path, 3)
    with pytest.raises(filter_model.ModelError, match="cannot read"):
        filter_model.read_record(tmp_path / "absent.txt", 3)
