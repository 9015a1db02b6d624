import os
import sys

import numpy as np

from duntone import records
from duntone.records import MeasurementError

TONES_MHZ = np.array([2, 4, 6, 8, 10, 13, 16, 20, 25, 30, 36, 43, 50, 60, 75, 90, 110, 130, 160, 200, 250],
                     dtype=float)
OFFSET_MHZ = {"ota1": 0.0, "ota2": 0.5}
AMPLITUDE = 0.5e-3
WINDOWS = {"p2": (2.50e-6, 4.50e-6), "p1": (5.00e-6, 7.00e-6)}
STEP = 0.05e-9
COLUMNS = ("p1", "p2", "s1", "si1", "s2", "si2")


def read_wrdata(path):
    return records.read_pairs(path, COLUMNS, minimum=100)


def phasors(time, signal, start, stop, freqs):
    """Complex amplitude of each tone over a window that holds whole periods of all of them."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record {time[0]:.3g} to {time[-1]:.3g} s misses window {start:.3g} to {stop:.3g} s")
    grid = np.arange(start, stop, STEP)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    basis = np.exp(-2j * np.pi * np.outer(freqs, grid - start))
    return 2.0 * basis @ samples / len(grid)


def loop_gain(time, returned, injected_side, start, stop, freqs):
    """Middlebrook voltage injection: T = -v(returned side) / v(amplifier side)."""
    vy = phasors(time, returned, start, stop, freqs)
    vx = phasors(time, injected_side, start, stop, freqs)
    injection = np.abs(vx - vy)
    if np.any(injection < 0.8 * AMPLITUDE) or np.any(injection > 1.2 * AMPLITUDE):
        raise MeasurementError(f"injected tones read {injection.min():.3g} to {injection.max():.3g} V, "
                               f"expected {AMPLITUDE:.3g} V at every tone")
    return -vy / vx


def phase_margin(freqs, gain):
    """Lowest margin over every unity crossing, and the crossover where it occurs."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freqs) < 2 or len(freqs) != len(gain) or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("tone frequencies must rise and match the gain samples")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is not finite")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the lowest tone, below unity")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"loop gain is {magnitude[-1]:.3g} at the highest tone, above unity")
    # A loop gain that flattens near unity can cross more than once, so every crossing counts.
    found = []
    for k in np.nonzero(np.diff(np.sign(np.log(magnitude))) != 0)[0]:
        x0, x1 = np.log(freqs[k]), np.log(freqs[k + 1])
        y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = y0 / (y0 - y1)
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((180.0 + np.degrees(angle), np.exp(x0 + share * (x1 - x0))))
    return min(found)


def lower_margin(margins):
    if not margins:
        raise MeasurementError("no margin to compare")
    worst = min(margins, key=lambda item: item[1])
    return worst


def measure(path):
    time, columns = read_wrdata(path)
    top = max(columns["p1"].max(), columns["p2"].max())
    if top < 1.0:
        raise MeasurementError(f"phases peak at {top:.3g} V")
    results = {}
    for ota, returned, injected in (("ota1", "s1", "si1"), ("ota2", "s2", "si2")):
        freqs = (TONES_MHZ + OFFSET_MHZ[ota]) * 1e6
        margins = []
        for phase, (start, stop) in WINDOWS.items():
            inside = (time >= start) & (time <= stop)
            other = "p1" if phase == "p2" else "p2"
            if columns[phase][inside].min() < 0.8 * top or columns[other][inside].max() > 0.2 * top:
                raise MeasurementError(f"{phase} is not held through its window {start:.3g} to {stop:.3g} s")
            gain = loop_gain(time, columns[returned], columns[injected], start, stop, freqs)
            margin, crossover = phase_margin(freqs, gain)
            results[f"{ota}_pm_{phase}_deg"] = margin
            results[f"{ota}_fc_{phase}_mhz"] = crossover / 1e6
            margins.append((phase, margin))
        results[f"{ota}_pm_deg"] = lower_margin(margins)[1]
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "loop.txt")
    try:
        results = measure(path)
    except MeasurementError as error:
        print(f"loop_pm: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
