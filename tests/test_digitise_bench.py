import importlib.util
from pathlib import Path

import numpy as np
import pytest

from duntone import design, records, resonator
from duntone.filter_model import ModelError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("digitise_bench", ROOT / "benches" / "digitise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
TRIPS = [(0.5, 3.5e-3), (0.9, 1.2e-3), (1.3, 2.2e-3)]


# PASSES

def test_each_pass_leaves_out_its_own_errors():
    base = {"dcgen.edge_step_v": -1.7e-6, "noise_scale": 1.0, "cmp.hysteresis_v": 3e-5}
    found = {name: bench.pass_parameters(base, TRIPS, name) for name in bench.PASSES}
    assert found["full"] == (base, {"cmp.trip": TRIPS})
    for name in ("no_bow", "neither", "ladder_only"):
        assert [error for _, error in found[name][1]["cmp.trip"]] == [1.2e-3] * 3
    for name in ("no_level_error", "neither", "ladder_only"):
        assert found[name][0]["dcgen.edge_step_v"] == 0.0
    assert found["no_bow"][0] == base
    assert found["no_level_error"][1]["cmp.trip"] == TRIPS
    assert found["ladder_only"][0]["noise_scale"] == 0.0
    assert found["ladder_only"][0]["cmp.hysteresis_v"] == 0.0
    assert found["neither"][0]["noise_scale"] == 1.0
    assert base["dcgen.edge_step_v"] == -1.7e-6


# RECORDED PERIOD

def product(first_bit=5, hold_phase=2):
    clocks = bench.model.SETTLE_CLOCKS + design.RECORD
    bits = np.zeros(clocks)
    tone = [int(level > 0) for level in resonator.run(resonator.product_setting(), 512)[1]]
    bits[first_bit:first_bit + 512] = tone
    hold = (np.arange(clocks) % 4 == hold_phase).astype(float)
    return {"bit": bits, "hold": hold, "sample": np.arange(clocks, dtype=float)}


def test_the_period_starts_at_the_record_first_sample():
    settle = bench.model.SETTLE_CLOCKS
    ain = bench.recorded_period(product())
    assert ain.size == design.RECORD // 4
    assert ain[:3].tolist() == [settle + 6, settle + 10, settle + 14]
    assert ain[-1] == settle + 2          # wrapped within the period
    assert bench.recorded_period(product(first_bit=6))[0] == settle + 6


def test_a_record_that_never_follows_the_tone_fails():
    record = product()
    record["bit"][:] = 0
    with pytest.raises(ModelError):
        bench.recorded_period(record)
    record = product()
    record["hold"][:] = 0
    with pytest.raises(ModelError):
        bench.recorded_period(record)


# TRIP POINT

def trip_record(est=0.9031, vdc=0.9010, decisions=(1, 0) * 8):
    time = np.arange(0, 16e-6, 0.5e-9)
    first = 1.6895e-6
    since = (time - first + 0.5e-6) % 1e-6
    track = np.where((time > first - 0.5e-6) & (since < 0.5e-6), VDD, 0.0)
    after = (time - first - 3.5e-9) % 1e-6
    strobe = np.where((time > first) & (after < 250e-9), VDD, 0.0)
    index = np.clip(((time - first - 3.5e-9) // 1e-6).astype(int), 0, len(decisions) - 1)
    cmp = np.where(time > first, VDD * np.asarray(decisions)[index], 0.0)
    return {"time": time, "v(track)": track, "v(strobe)": strobe, "v(cmp)": cmp,
            "v(est)": np.full_like(time, est), "v(vdc)": np.full_like(time, vdc)}


def test_the_trip_error_is_read_against_twice_vdc():
    assert bench.trip_error(trip_record(), VDD) == pytest.approx(0.9031 - 0.902, abs=1e-12)
    assert bench.trip_error(trip_record(est=0.8990, vdc=0.8995), VDD) == pytest.approx(0.0, abs=1e-12)


def test_a_trip_record_without_a_trip_fails():
    with pytest.raises(records.MeasurementError):
        bench.trip_error(trip_record(decisions=(1,) * 16), VDD)
    broken = trip_record()
    del broken["v(est)"]
    with pytest.raises(records.MeasurementError):
        bench.trip_error(broken, VDD)
    short = {name: values[:20000] for name, values in trip_record().items()}
    with pytest.raises(records.MeasurementError):
        bench.trip_error(short, VDD)
