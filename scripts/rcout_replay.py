"""Replays the V2 of a finished tone run through candidate RC networks into the converter.

Usage: rcout_replay.py TONE_TXT VDD SCALE NETWORK [NETWORK ...]
NETWORK is a ladder from V2 to OUT, e.g. 6.6k/10p or 2.5k/30p+1k/20p. A leading "p1:" feeds
the first resistor in P1 only, and a leading "staircase:" replaces V2 by the value it reaches at
the end of each P1, held from that P1's start, which leaves only the tone's own steps. SCALE is
the corner's R times C against tt (rcout bench).
"""
import sys

import numpy as np

from duntone import chain, records, replay

CLOCK = 250e-9
FIT_CLOCKS = 400
UNITS = {"k": 1e3, "p": 1e-12, "": 1.0}


def value(text):
    unit = text[-1] if text[-1] in UNITS else ""
    return float(text[:-1] if unit else text) * UNITS[unit]


def network(text):
    staircase = text.startswith("staircase:")
    text = text.removeprefix("staircase:")
    p1_only = text.startswith("p1:")
    stages = [tuple(value(part) for part in stage.split("/"))
              for stage in text.removeprefix("p1:").split("+")]
    return staircase, p1_only, stages


def steps_only(time, v2, phase, vdd):
    rises = records.rising_edges(time, phase, vdd / 2)
    falls = records.falling_edges(time, phase, vdd / 2)
    levels = np.array(v2, dtype=float)
    for rise, following in zip(rises, np.append(rises[1:], np.inf)):
        ends = falls[falls > rise]
        if ends.size:
            levels[(time >= rise) & (time < following)] = np.interp(ends[0] - 2e-9, time, v2)
    return levels


def main(path, vdd, scale, networks):
    data = records.read_wrdata(path)
    time = data["time"]
    start = time[-1] - (FIT_CLOCKS + 20) * CLOCK
    keep = time >= start
    time = time[keep]
    v2 = data["v(xdut.v2)"][keep]
    track = data["v(track)"][keep]
    phase = data["v(xdut.p1)"][keep]

    for text in networks:
        staircase, p1_only, stages = network(text)
        source = steps_only(time, v2, phase, vdd) if staircase else v2
        connected = phase > vdd / 2 if p1_only else None
        grid, out, _ = replay.replay(time, source, track, vdd, stages, scale, connected)
        ripple = chain.hold_ripple(grid, out, np.interp(grid, time, track), vdd, grid[0] + 20 * CLOCK)
        print(f"{text}: clock_feedthrough_mv = {ripple.max() * 1e3:.2f}, "
              f"median {np.median(ripple) * 1e3:.2f}")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit(__doc__)
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), sys.argv[4:])
