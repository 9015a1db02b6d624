import os
import sys

import numpy as np

from duntone import records
from duntone.records import MeasurementError

COLUMNS = ("clk", "p1e", "p2", "p2e", "v1")
TOLERANCE = 1e-3
GUARD = 0.5e-9
LEAST_STEP = 0.05


def read_wrdata(path):
    return records.read_pairs(path, COLUMNS, minimum=100)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def transfers(time, columns):
    """One entry per P2: clock edge, end of P2E, V1 at the end of the previous P1E and of this P2E."""
    top = max(columns["clk"].max(), columns["p2"].max())
    if top < 1.0:
        raise MeasurementError(f"clock and phases peak at {top:.3g} V")
    half = top / 2
    clock_edges = records.rising_edges(time, columns["clk"], half)
    p2e_rise = records.rising_edges(time, columns["p2e"], half)
    p2e_fall = records.falling_edges(time, columns["p2e"], half)
    p1e_fall = records.falling_edges(time, columns["p1e"], half)
    result = []
    for edge in clock_edges:
        rise = p2e_rise[(p2e_rise > edge) & (p2e_rise < edge + 20e-9)]
        if len(rise) == 0:
            raise MeasurementError(f"no P2E rises within 20 ns of the clock edge at {edge:.4g} s")
        fall = p2e_fall[p2e_fall > rise[0]]
        before = p1e_fall[p1e_fall < edge]
        if len(fall) == 0 or len(before) == 0:
            continue
        end = fall[0] - GUARD
        inside = (time > rise[0] + 5e-9) & (time < end)
        if np.any(columns["p2"][inside] < half) or np.any(columns["p1e"][inside] > half):
            raise MeasurementError(f"P2 is not held from {rise[0]:.4g} to {end:.4g} s")
        start_value = value_at(time, columns["v1"], before[-1] - GUARD)
        final_value = value_at(time, columns["v1"], end)
        result.append((edge, end, start_value, final_value))
    if not result:
        raise MeasurementError("no complete P2 in the record")
    return result


def settling_time(time, v1, edge, end, start_value, final_value):
    band = TOLERANCE * abs(final_value - start_value)
    inside = (time >= edge) & (time <= end)
    outside = np.nonzero(inside & (np.abs(v1 - final_value) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return end - edge
    # interpolate to where the error re-enters the band
    e0 = abs(v1[last] - final_value) - band
    e1 = abs(v1[last + 1] - final_value) - band
    share = e0 / (e0 - e1) if e0 != e1 else 0.0
    return time[last] + share * (time[last + 1] - time[last]) - edge


def worst_settling(time, columns):
    steps = transfers(time, columns)
    sizes = [final - start for _, _, start, final in steps]
    up = int(np.argmax(sizes))
    down = int(np.argmin(sizes))
    if sizes[up] < LEAST_STEP or -sizes[down] < LEAST_STEP:
        raise MeasurementError(f"largest steps are {sizes[up]:.3g} V up and {sizes[down]:.3g} V down")
    times = {}
    for name, k in (("up", up), ("down", down)):
        edge, end, start_value, final_value = steps[k]
        times[name] = (settling_time(time, columns["v1"], edge, end, start_value, final_value), sizes[k])
    return times


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "settle.txt")
    try:
        times = worst_settling(*read_wrdata(path))
    except MeasurementError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 1
    print(f"int1_up_ns = {times['up'][0] * 1e9:.4g}")
    print(f"int1_down_ns = {times['down'][0] * 1e9:.4g}")
    print(f"int1_step_up_v = {times['up'][1]:.4g}")
    print(f"int1_step_down_v = {times['down'][1]:.4g}")
    print(f"int1_ns = {max(times['up'][0], times['down'][0]) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
