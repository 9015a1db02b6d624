import argparse
import os
import re
import sys

import numpy as np

from duntone import design, records

LEVELS = (0.5, 0.7, 0.9, 1.1, 1.3)
SEARCH_CYCLES = 14
TEST_OVERDRIVES = (0.3e-3, -0.3e-3, 0.3e-3, -0.4, 0.3e-3, 0.4, -0.3e-3, -0.3e-3, 0.3e-3)
DECISION_LIMIT = 100e-9
STROBE_WINDOW = (1e-9, 20e-9)  # STROBE after the converter's sample
LATCH_LEAD = 0.1e-9  # islands read this long before the latch fires
LADDER_CYCLES = 2e6 * 20e-12 * 1e6  # VDC's source, its R C in comparator cycles
COLUMNS = ("v(ain)", "v(ainref)", "v(vdc)", "v(vdc_source)", "v(est)", "v(strobe)", "v(cmp)",
           "v(track)", "v(xcmp.outp)", "v(xcmp.outn)", "v(xcmp.a)", "v(xcmp.c)", "v(xcmp.latch)",
           "i(vddc)")
NOISE_FILES = ("cmp_noise_ac.txt", "cmp_noise_bd.txt")
BOW_LEVELS = (0.5, 0.9, 1.3)  # the ends and the middle of the AIN range

# The two 0.4 V overdrives take AIN outside the range that it spans in use. Switch stress is
# judged without them, from the sample that brings the first to the sample two after the second.
OVERDRIVES = (3, 5)

# Post-overdrive decisions, each against the same overdrive after a small opposite one
HYSTERESIS_PAIRS = ((4, 2), (6, 1))

# Neighbouring decisions of opposite sign at 0.3 mV, whose kicks differ by the decision alone
OPPOSITE_PAIRS = ((0, 1), (1, 2), (7, 8))


def level_name(level):
    return f"{level:.1f}"


def level_figures(data, level, vdd, oxide=None):
    missing = [name for name in ("time", *COLUMNS) if name not in data]
    if missing:
        raise records.MeasurementError(f"level {level_name(level)}: the record has no {', '.join(missing)}")
    time = data["time"]
    half = vdd / 2
    for name in ("v(track)", "v(strobe)", "v(xcmp.latch)"):
        if data[name].max() < 0.8 * vdd or data[name].min() > 0.2 * vdd:
            raise records.MeasurementError(f"level {level_name(level)}: {name} never switches")

    samples = records.falling_edges(time, data["v(track)"], half)
    strobes = records.rising_edges(time, data["v(strobe)"], half)
    fires = records.rising_edges(time, data["v(xcmp.latch)"], half)
    cycles = SEARCH_CYCLES + len(TEST_OVERDRIVES)
    if samples.size < cycles + 1 or strobes.size < cycles or fires.size < cycles:
        raise records.MeasurementError(
            f"level {level_name(level)}: {samples.size} samples, {strobes.size} strobes and "
            f"{fires.size} latch edges for {cycles} decisions and the sample after them")
    strobes = strobes[:cycles]
    lags = strobes - samples[:cycles]
    if lags.min() < STROBE_WINDOW[0] or lags.max() > STROBE_WINDOW[1]:
        raise records.MeasurementError(
            f"level {level_name(level)}: STROBE {lags.min() * 1e9:.2f} to {lags.max() * 1e9:.2f} ns after the sample")
    fires = np.array([fires[fires > strobe][0] for strobe in strobes])

    # TRIP POINT
    # Against AIN = VCM + 2 (VDC - VCM) with VDC as the comparator sees it at the first test
    trip = np.interp(samples[SEARCH_CYCLES], time, data["v(est)"])
    vdc = np.interp(strobes[SEARCH_CYCLES], time, data["v(vdc)"])
    ideal = design.VCM + 2 * (vdc - design.VCM)
    search = np.interp(strobes[:SEARCH_CYCLES] + DECISION_LIMIT, time, data["v(cmp)"]) > half
    if search.all() or not search.any():
        raise records.MeasurementError(f"level {level_name(level)}: no trip point within the search")

    # TEST DECISIONS
    wrong = 0
    delays = []
    previous = search[-1]
    for index, overdrive in enumerate(TEST_OVERDRIVES):
        strobe = strobes[SEARCH_CYCLES + index]
        due = strobe + DECISION_LIMIT
        decided = np.interp(due, time, data["v(cmp)"]) > half
        window = (time > strobe) & (time <= due)
        resolved = np.minimum(data["v(xcmp.outp)"][window], data["v(xcmp.outn)"][window]).min() < half
        if decided != (overdrive > 0) or not resolved:
            wrong += 1
        if decided != previous:
            edges = records.rising_edges if decided else records.falling_edges
            crossing = edges(time, data["v(cmp)"], half)
            crossing = crossing[(crossing > strobe) & (crossing <= due)]
            if crossing.size:
                delays.append(crossing[0] - strobe)
        previous = decided
    if not delays:
        raise records.MeasurementError(f"level {level_name(level)}: CMP never changed in the test")

    # HYSTERESIS
    # The islands' difference as the latch fires, AIN-referred by the sampling gain of one half
    spread = np.interp(fires - LATCH_LEAD, time, data["v(xcmp.a)"] - data["v(xcmp.c)"])
    test = spread[SEARCH_CYCLES:]
    hysteresis = max(abs(test[after] - test[before]) for after, before in HYSTERESIS_PAIRS) * 2

    # KICKS
    # AIN against its copy without the comparator at the converter's next sample, and the change
    # of VDC from one sample of the comparator to the next. VDC's settled offset is its last
    # offset carried on by its drift over the source's R C.
    following = samples[SEARCH_CYCLES + 1:cycles + 1]
    ain_error = np.interp(following, time, data["v(ain)"] - data["v(ainref)"])
    ain_kick = np.abs(ain_error).max()
    ain_decision = max(abs(ain_error[first] - ain_error[second]) for first, second in OPPOSITE_PAIRS)
    vdc_error = np.interp(strobes[SEARCH_CYCLES:], time, data["v(vdc)"] - data["v(vdc_source)"])
    vdc_kick = np.abs(np.diff(vdc_error)).max()
    vdc_drift = (vdc_error[-1] - vdc_error[0]) / (vdc_error.size - 1)

    # CURRENT
    # Whole cycles of the test, the bias current included
    start, stop = samples[SEARCH_CYCLES], samples[cycles - 1]
    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(data["i(vddc)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    result = {
        "trip_mv": (trip - ideal) * 1e3,
        "wrong": wrong,
        "decision_ns": max(delays) * 1e9,
        "hysteresis_mv": hysteresis * 1e3,
        "ain_kick_mv": ain_kick * 1e3,
        "ain_kick_decision_mv": ain_decision * 1e3,
        "vdc_kick_mv": vdc_kick * 1e3,
        "vdc_settled_mv": (vdc_error[-1] + vdc_drift * LADDER_CYCLES) * 1e3,
        "current_ua": current * 1e6,
        "strobe_ns": lags.max() * 1e9,
    }

    # SWITCH OXIDE
    if oxide is not None:
        stress_time, stress = oxide
        start, stop = samples[SEARCH_CYCLES + OVERDRIVES[0]], samples[SEARCH_CYCLES + OVERDRIVES[-1] + 2]
        if stress_time[0] > samples[0] or stress_time[-1] < samples[cycles]:
            raise records.MeasurementError(f"level {level_name(level)}: the switch record does not cover the decisions")
        outside = (stress_time < start) | (stress_time > stop)
        result["switch_oxide_v"] = stress[outside].max()
        result["switch_oxide_overdrive_v"] = stress.max()
    return result


def read_noise(folder):
    values = []
    for name in NOISE_FILES:
        with open(os.path.join(folder, name)) as handle:
            text = handle.read()
        found = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise records.MeasurementError(f"{name}: no onoise_total")
        value = float(found.group(1))
        if not np.isfinite(value) or value <= 0:
            raise records.MeasurementError(f"{name}: onoise_total of {value}")
        values.append(value)
    # P - N is half the sum of both pairs' differences, and AIN enters at half gain
    return float(np.sqrt(sum(value**2 for value in values)))


def read_oxide(folder, level):
    path = os.path.join(folder, f"cmp_oxide_{level_name(level)}.txt")
    data = records.read_wrdata(path)
    if "oxide" not in data:
        raise records.MeasurementError(f"{path}: no oxide column")
    return data["time"], data["oxide"]


def bow_figures(trips):
    low, middle, high = (trips[level] for level in BOW_LEVELS)
    span = (BOW_LEVELS[-1] - BOW_LEVELS[0]) * 1e3
    return {
        "trip_bow_mv": abs(middle - (low + high) / 2),
        "trip_gain_pct": (high - low) / span * 100,
    }


def figures(folder, levels, vdd, noise, oxide=True):
    per_level = {}
    for level in levels:
        data = records.read_wrdata(os.path.join(folder, f"cmp_{level_name(level)}.txt"))
        stress = read_oxide(folder, level) if oxide else None
        per_level[level] = level_figures(data, level, vdd, stress)

    trips = {level: result["trip_mv"] for level, result in per_level.items()}
    middle = trips.get(design.VCM, next(iter(trips.values())))
    result = {
        "wrong_decisions": sum(result["wrong"] for result in per_level.values()),
        "decision_ns": max(result["decision_ns"] for result in per_level.values()),
        "hysteresis_mv": max(result["hysteresis_mv"] for result in per_level.values()),
        "ain_kick_mv": max(result["ain_kick_mv"] for result in per_level.values()),
        "ain_kick_decision_mv": max(result["ain_kick_decision_mv"] for result in per_level.values()),
        "vdc_kick_mv": max(result["vdc_kick_mv"] for result in per_level.values()),
        "vdc_settled_mv": max((result["vdc_settled_mv"] for result in per_level.values()), key=abs),
        "current_ua": max(result["current_ua"] for result in per_level.values()),
        "strobe_ns": max(result["strobe_ns"] for result in per_level.values()),
        "offset_mv": abs(middle),
        "level_err_mv": max(abs(trip - middle) for trip in trips.values()),
    }
    for level, trip in trips.items():
        result[f"trip_{level_name(level).replace('.', 'v')}_mv"] = trip
    if all(level in trips for level in BOW_LEVELS):
        result.update(bow_figures(trips))
    if oxide:
        result["switch_oxide_v"] = max(result["switch_oxide_v"] for result in per_level.values())
        result["switch_oxide_overdrive_v"] = max(
            result["switch_oxide_overdrive_v"] for result in per_level.values())
    if noise:
        result["noise_uv"] = read_noise(folder) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS)
    parser.add_argument("--no-noise", action="store_true")
    parser.add_argument("--no-oxide", action="store_true")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(folder, arguments.levels, vdd, not arguments.no_noise, not arguments.no_oxide)
    except (OSError, ValueError, IndexError) as error:
        print(f"cmp: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
