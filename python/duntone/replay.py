"""Linear replay of a recorded V2 through a candidate RC network into the converter."""
import numpy as np
from scipy.linalg import expm

from .records import MeasurementError

STEP = 1e-9
TRACK_SWITCH = 300.0      # ohm, adc_load's transmission gate at mid-rail
SAMPLING_CAP = 2e-12
RESET_TIME = 150e-9


def _network(stages, scale, track, reset, connected):
    size = len(stages) + 1
    conductance = np.zeros((size, size))
    drive = np.zeros(size)
    to_vcm = np.zeros(size)

    def link(a, b, value):
        conductance[a, a] -= value
        conductance[b, b] -= value
        conductance[a, b] += value
        conductance[b, a] += value

    if connected:
        conductance[0, 0] -= 1 / (stages[0][0] * scale)
        drive[0] = 1 / (stages[0][0] * scale)
    for index in range(1, len(stages)):
        link(index - 1, index, 1 / (stages[index][0] * scale))
    if track:
        link(size - 2, size - 1, 1 / TRACK_SWITCH)
    if reset:
        conductance[size - 1, size - 1] -= 1 / TRACK_SWITCH
        to_vcm[size - 1] = 1 / TRACK_SWITCH

    capacitance = np.array([capacitor for _, capacitor in stages] + [SAMPLING_CAP])
    augmented = np.zeros((size + 2, size + 2))
    augmented[:size, :size] = conductance / capacitance[:, None]
    augmented[:size, size] = drive / capacitance
    augmented[:size, size + 1] = to_vcm / capacitance
    step = expm(augmented * STEP)
    return step[:size, :size], step[:size, size], step[:size, size + 1]


def replay(time, v2, track, vdd, stages, scale=1.0, connected=None, vcm=0.9):
    """OUT and the converter's capacitor for V2 driven through a ladder of (R, C) stages.

    R of every stage is multiplied by scale, the corner's spread of R times C. connected, if
    given, is a boolean per time point, false where the first resistor's feed from V2 is open.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not stages or any(r <= 0 or c <= 0 for r, c in stages):
        raise MeasurementError("every stage needs a positive R and C")
    grid = np.arange(time[0], time[-1], STEP)
    source = np.interp(grid, time, np.asarray(v2, dtype=float))
    tracking = np.interp(grid, time, np.asarray(track, dtype=float)) > vdd / 2
    if connected is None:
        link = np.ones(grid.size, bool)
    else:
        connected = np.asarray(connected, dtype=float)
        if connected.shape != time.shape:
            raise MeasurementError("connected must give one value per time point")
        link = np.interp(grid, time, connected) > 0.5

    # The converter's capacitor goes to VCM for the 150 ns before each track.
    resetting = np.zeros(grid.size, bool)
    for rise in np.nonzero(np.diff(tracking.astype(int)) == 1)[0]:
        resetting[max(0, rise + 1 - int(round(RESET_TIME / STEP))):rise + 1] = True

    state = np.full(len(stages) + 1, source[0])
    cache = {}
    out = np.empty(grid.size)
    held = np.empty(grid.size)
    for index in range(grid.size):
        key = (tracking[index], resetting[index], link[index])
        if key not in cache:
            cache[key] = _network(stages, scale, *key)
        transition, drive, to_vcm = cache[key]
        state = transition @ state + drive * source[index] + to_vcm * vcm
        out[index] = state[-2]
        held[index] = state[-1]
    return grid, out, held
