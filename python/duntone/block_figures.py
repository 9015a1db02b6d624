"""Model parameters from the block simulations of the model bench."""
import math
import re

import numpy as np

from duntone import design

GRID_STEP = 0.01              # volts between gain points in the model's table
GAIN_FLOOR = 0.01             # keeps the model's Newton steps finite where an output rails
COX = 8.4e-15                 # F/um2 of nfet_01v8, 4.1 nm of oxide
SWITCH_LEVELS = ("0p6", "0p9", "1p2")
RSENSE = 2e3
SWITCH_DV = 0.05


class CharacterisationError(RuntimeError):
    """A block simulation that gave no usable figure."""


# GAIN AGAINST OUTPUT LEVEL

def gain_table(out, error, low=None, high=None, step=GRID_STEP):
    """Gain d(out)/d(error) on a uniform grid of output levels, and the error at VCM.

    out and error come from the inverting sweep, error being VCM less the summing node. The
    output rises with the error, and only that monotonic stretch is kept.
    """
    out = np.asarray(out, dtype=float)
    error = np.asarray(error, dtype=float)
    if out.ndim != 1 or out.shape != error.shape or out.size < 8:
        raise CharacterisationError("the gain sweep is missing or too short")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(error))):
        raise CharacterisationError("the gain sweep holds values that are not finite")
    order = np.argsort(error)
    error = error[order]
    out = out[order]
    keep = np.concatenate(([True], np.diff(out) > 0)) & np.concatenate(([True], np.diff(error) > 0))
    out = out[keep]
    error = error[keep]
    if out.size < 8:
        raise CharacterisationError("the gain sweep has no monotonic stretch")
    gain = np.gradient(out, error)
    low = out.min() if low is None else low
    high = out.max() if high is None else high
    levels = np.arange(math.ceil(low / step) * step, high - step / 2, step)
    if levels.size < 2 or not (levels[0] <= design.VCM <= levels[-1]):
        raise CharacterisationError(f"the sweep spans {out.min():.3f} to {out.max():.3f} V, not VCM")
    table = np.maximum(np.interp(levels, out, gain), GAIN_FLOOR)
    offset = float(np.interp(design.VCM, out, error))
    return np.column_stack((levels, table)), offset


# LOOP GAIN IN THE TRANSFER PHASE

def crossover(frequency, gain, beta):
    """Frequency at which |beta A| falls through 1, and the phase margin there in degrees.

    gain is the complex open-loop gain A = -V(out)/V(in-), whose phase starts near 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = beta * np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size != loop.size or frequency.size < 4:
        raise CharacterisationError("the loop-gain sweep is missing or too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise CharacterisationError("the loop-gain sweep holds values that are not finite")
    size = np.abs(loop)
    below = np.nonzero((size[:-1] >= 1) & (size[1:] < 1))[0]
    if below.size == 0:
        raise CharacterisationError("the loop gain never crosses unity in the sweep")
    index = below[0]
    fraction = math.log(size[index]) / (math.log(size[index]) - math.log(size[index + 1]))
    crossing = math.exp(math.log(frequency[index])
                        + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    phase_there = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossing, 180 + phase_there


def unity_gain_frequency(frequency, gain):
    return crossover(frequency, gain, 1.0)[0]


# SLEW

def slew_rates(time, out, fall_window, rise_window, low=0.3, high=0.7):
    """Fall and rise rates of out in V/s, over 30 to 70 % of the step in each window.

    The output first kicks against the step through the feedback capacitor, so each level is
    taken where the output first passes it in the step's own direction.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.ndim != 1 or time.shape != out.shape or time.size < 16:
        raise CharacterisationError("the slew transient is missing or too short")
    rates = []
    for start, stop in (fall_window, rise_window):
        if start < time[0] or stop > time[-1]:
            raise CharacterisationError("the slew window lies outside the transient")
        inside = (time >= start) & (time <= stop)
        before = float(np.interp(start, time, out))
        after = float(np.interp(stop, time, out))
        step = after - before
        if abs(step) < 0.1:
            raise CharacterisationError(f"the output steps only {step:.3f} V")
        moved = (out[inside] - before) / step
        instants = time[inside]
        crossings = []
        for fraction in (low, high):
            index = np.nonzero(moved >= fraction)[0]
            if index.size == 0 or index[0] == 0:
                raise CharacterisationError("the output does not pass through its step")
            k = index[0]
            share = (fraction - moved[k - 1]) / (moved[k] - moved[k - 1])
            crossings.append(instants[k - 1] + share * (instants[k] - instants[k - 1]))
        rates.append((high - low) * abs(step) / (crossings[1] - crossings[0]))
    return rates[0], rates[1]


# V2'S JUMP AT P2

JUMP_LEVELS = ("0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3")
JUMP_CLOCK_START = 500e-9      # the third clock of the jump deck, by when it repeats
JUMP_P2_START = 125e-9         # into the clock
JUMP_SETTLED = 118e-9          # into P2, before its falling edge kicks V2
# Edges of the intervals over which V2's deviation is averaged, from the start of P2 to the
# next. They are short while the jump recovers, because the converter samples OUT 190 ns later.
JUMP_EDGES = (0, 2, 4, 6, 8, 10, 13, 16, 20, 25, 30, 40, 50, 70, 100, 122, 130, 160, 250)


def jump_table(time, v2, clock_start=JUMP_CLOCK_START, edges_ns=JUMP_EDGES):
    """V2's mean deviation from its level at the end of P2 in each interval that follows the
    start of P2, and that level."""
    time = np.asarray(time, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    if time.ndim != 1 or time.shape != v2.shape or time.size < 16:
        raise CharacterisationError("the jump transient is missing or too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v2))) or np.any(np.diff(time) <= 0):
        raise CharacterisationError("the jump transient holds values that are not finite or times that do not rise")
    start = clock_start + JUMP_P2_START
    edges = start + np.asarray(edges_ns, dtype=float) * 1e-9
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise CharacterisationError("the jump intervals lie outside the transient")
    level = float(np.interp(start + JUMP_SETTLED, time, v2))

    # Trapezoids on the simulator's own points, with the edges put in
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    deviation = np.interp(grid, time, v2) - level
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (deviation[1:] + deviation[:-1]) / 2)))
    areas = np.diff(np.interp(edges, grid, running))
    return level, areas / np.diff(edges)


def jump_tables(data_by_level):
    """Tables of V2's deviation against its level, one per interval, from one run per level,
    and the largest distance of a run's level from the one it was set to."""
    levels = []
    rows = []
    for name in JUMP_LEVELS:
        if name not in data_by_level:
            raise CharacterisationError(f"no jump transient at {name} V")
        data = data_by_level[name]
        level, means = jump_table(data["time"], data["v(v2)"])
        levels.append(level)
        rows.append(means)

    # An ota2 that cannot hold V2 where the run sets it still gives the jump at the level where
    # it does hold V2. Its static error there is the gain table's, and the miss is printed.
    miss = max(abs(level - float(name)) for level, name in zip(levels, JUMP_LEVELS))
    levels = np.asarray(levels)
    if np.any(np.diff(levels) <= 0):
        raise CharacterisationError("V2's levels in the jump runs do not rise")
    rows = np.asarray(rows)

    # The model's tables need evenly spaced levels.
    grid = np.linspace(levels[0], levels[-1], len(levels))
    tables = [np.column_stack((grid, np.interp(grid, levels, rows[:, index])))
              for index in range(rows.shape[1])]
    segments = np.column_stack((np.asarray(JUMP_EDGES[:-1]) * 1e-9, np.asarray(JUMP_EDGES[1:]) * 1e-9))
    return segments, tables, miss


# SWITCHES AND PASSIVES

def switch_resistance(data, prefix, window=(1080e-9, 1120e-9)):
    """On-resistance of a switch at each level, from its terminals late in a high phase."""
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    if np.count_nonzero(inside) < 4:
        raise CharacterisationError("no switch samples in the read window")
    result = {}
    for name in SWITCH_LEVELS:
        level = float(name.replace("p", "."))
        a = data[f"v({prefix}{name}.a)"][inside].mean()
        b = data[f"v({prefix}{name}.b)"][inside].mean()
        current = (b - level + SWITCH_DV) / RSENSE
        if not current > 1e-6:
            raise CharacterisationError(f"switch {prefix}{name} carries no current")
        result[name] = (a - b) / current
    return result


def unit_capacitance(frequency, unit, source, resistance=1e3, at=1e6):
    """Capacitance of one MIM unit from its current at the given frequency."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    current = (source[index] - unit[index]) / resistance
    value = abs(current) / (2 * math.pi * frequency[index] * abs(unit[index]))
    if not 50e-15 < value < 200e-15:
        raise CharacterisationError(f"one MIM unit reads {value:.3e} F")
    return value


def gate_capacitance(netlist_text, cell, device="xm1"):
    """Gate capacitance of one input device, 2/3 W L Cox, from the netlist given to the bench."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == device:
            sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
            if "w" in sizes and "l" in sizes:
                return 2 / 3 * float(sizes["w"]) * float(sizes["l"]) * COX
    raise CharacterisationError(f"no {device} with w and l in subcircuit {cell}")


def read(path, first):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from None
    if not header or header[0] != first:
        raise CharacterisationError(f"{path} does not start with a {first} column")
    if rows.shape[0] < 1 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise CharacterisationError(f"{path} holds {rows.shape} values for {len(header)} names")
    return {name: rows[:, index] for index, name in enumerate(header)}
