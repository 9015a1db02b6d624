import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from duntone.coupling import NetlistError, coupling, gain_error_pct, parse_value  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(os.path.dirname(__file__), "cases", "coupling_int1.spice")


def table(text):
    return {(node, target): (farads, units) for node, target, farads, units in coupling(text)}


@pytest.fixture
def text():
    with open(CASE) as handle:
        return handle.read()


def test_known_answer(text):
    rows = table(text)
    assert rows[("S", "DL")][0] == pytest.approx(15e-15)
    assert rows[("S", "DL")][1] == 2
    assert rows[("S", "F")] == (0.0, 1)
    assert rows[("S", "P1E")][0] == pytest.approx(0.4e-15)
    assert rows[("Y", "P2E")][0] == pytest.approx(0.5e-15)
    assert rows[("Y", "F")][0] == pytest.approx(0.25e-15)
    assert rows[("Y", "DL")][0] == pytest.approx(1.2e-15)
    assert rows[("Y", "P1")] == (0.0, 0)


def test_gain_error(text):
    assert gain_error_pct(text, 100e-15) == pytest.approx(7.5)
    swapped = text.replace("C0 DL s 12f\nC1 s DL 3e-15", "C0 f s 12f\nC1 s f 3e-15")
    assert gain_error_pct(swapped, 100e-15) == pytest.approx((200.0 / 115.0 / 2.0 - 1.0) * 100.0)


def test_units():
    assert parse_value("2.5e-16") == pytest.approx(0.25e-15)
    assert parse_value("3f") == pytest.approx(3e-15)
    assert parse_value("3p") == pytest.approx(3e-12)
    with pytest.raises(NetlistError):
        parse_value("3meg")
    with pytest.raises(NetlistError):
        parse_value("fF")


def test_garbled_inputs(text):
    with pytest.raises(NetlistError):
        coupling(text.replace("C4 y DL 1.2f", "C4 y DL one"))
    with pytest.raises(NetlistError):
        coupling(text.replace(".subckt int1", ".subckt int9"))
    with pytest.raises(NetlistError):
        coupling(text.replace(" f ", " g ").replace(" f Y", " g Y"))
    with pytest.raises(NetlistError):
        coupling("")


def test_command(tmp_path):
    script = os.path.join(ROOT, "scripts", "coupling.py")
    done = subprocess.run([sys.executable, script, CASE], capture_output=True, text=True)
    assert done.returncode == 0
    assert "y_dl_ff = 1.2\n" in done.stdout
    assert "over_limit = 1\n" in done.stdout
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode == 1
