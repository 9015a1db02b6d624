import os
import sys

import numpy as np

from duntone import patterns, records

BIT = 250e-9
GRID_START = -125e-9  # bit 0 starts here
PERIOD_BITS = 1024
VREFP = 1.3
VREFN = 0.5
SETTLE_BAND = 0.4e-3
COLUMNS = ("v(vdc)", "v(dcbit)", "qp", "qn")

# PATTERN SEQUENCE
# Level and its length in pattern periods, in the order fed; the last period of each is measured.
# A step of 0.05 V or more is followed by three periods, which leaves under 0.01 mV of it in the
# mean at ss_hot. 682 is the complement of 342, the level of the largest ripple by the ideal
# ladder at the fastest corner.
SEGMENTS = ((512, 2), (511, 2), (256, 4), (768, 4), (682, 4))
LEVELS = (256, 512, 768)
SETTLED_LEVEL = 768   # settling is read from the step into this level
END_BIT = PERIOD_BITS * sum(periods for _, periods in SEGMENTS)


def first_bits():
    """First bit of each segment, in the order of SEGMENTS."""
    starts, bit = [], 0
    for _, periods in SEGMENTS:
        starts.append(bit)
        bit += periods * PERIOD_BITS
    return starts


def bits():
    """The bench's whole bit sequence."""
    sequence = []
    for level, periods in SEGMENTS:
        sequence += patterns.pattern(level) * periods
    return sequence


def ideal(level):
    return VREFN + level / PERIOD_BITS * (VREFP - VREFN)


def bit_time(bit):
    return GRID_START + bit * BIT


def _span(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise records.MeasurementError(
            f"the record spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
            f"not {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                  [np.interp(stop, time, values)]))
    if span_time.size < 64:
        raise records.MeasurementError(f"only {span_time.size} points from {start * 1e6:.3f} us")
    return span_time, span_values


def _mean(time, values):
    return np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2 / (time[-1] - time[0])


def settle_time(time, vdc, step, final, stop):
    """Time from the step until VDC stays within the band about its final level up to stop."""
    after = (time >= step) & (time <= stop)
    t = time[after]
    error = np.abs(vdc[after] - final)
    if error[0] <= SETTLE_BAND:
        raise records.MeasurementError(f"VDC is within {SETTLE_BAND * 1e3:g} mV of its end level before the step")
    outside = np.nonzero(error > SETTLE_BAND)[0]
    last = outside[-1]
    if last == t.size - 1:
        raise records.MeasurementError("VDC does not settle within the record")
    fraction = (error[last] - SETTLE_BAND) / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - step


def figures(data):
    missing = [name for name in ("time", *COLUMNS) if name not in data]
    if missing:
        raise records.MeasurementError(f"the record has no {', '.join(missing)}")
    time = data["time"]
    vdc = data["v(vdc)"]
    dcbit = data["v(dcbit)"]
    high = np.median(dcbit[dcbit > dcbit.max() / 2]) if dcbit.max() > 0.5 else 0.0
    if high == 0.0:
        raise records.MeasurementError(f"DCBIT reaches only {dcbit.max():.3g} V")

    level_errors = {}
    ripples = {}
    currents = {}
    for (level, periods), first in zip(SEGMENTS, first_bits()):
        measured = first + (periods - 1) * PERIOD_BITS
        start, stop = bit_time(measured), bit_time(measured + PERIOD_BITS)

        # PATTERN CHECK
        # DCBIT is read in the middle of each bit and must be the level's pattern bit for bit.
        centres = bit_time(measured + np.arange(PERIOD_BITS)) + BIT / 2
        if centres[-1] > time[-1]:
            raise records.MeasurementError(
                f"the record ends at {time[-1] * 1e6:.3f} us, before the period of k = {level} ends")
        read = (np.interp(centres, time, dcbit) > high / 2).astype(int)
        wrong = np.nonzero(read != np.array(patterns.pattern(level)))[0]
        if wrong.size:
            raise records.MeasurementError(
                f"the period of k = {level} from {start * 1e6:.3f} us carries {read.sum()} ones "
                f"and differs from its pattern in {wrong.size} bits, first bit {wrong[0]}")

        # LEVEL AND RIPPLE
        span_time, span_vdc = _span(time, vdc, start, stop)
        level_errors[level] = _mean(span_time, span_vdc) - ideal(level)
        ripples[level] = span_vdc.max() - span_vdc.min()

        # REFERENCE CURRENT
        # qp and qn are the charges through the reference sources, so their means are exact.
        charge_p = np.interp([start, stop], time, data["qp"])
        charge_n = np.interp([start, stop], time, data["qn"])
        currents[level] = (abs(charge_p[1] - charge_p[0]) + abs(charge_n[1] - charge_n[0])) / (stop - start)

    # SETTLING
    index = [level for level, _ in SEGMENTS].index(SETTLED_LEVEL)
    step = bit_time(first_bits()[index])
    final = ideal(SETTLED_LEVEL) + level_errors[SETTLED_LEVEL]
    stop = bit_time(first_bits()[index] + SEGMENTS[index][1] * PERIOD_BITS)
    settle = settle_time(time, vdc, step, final, stop)

    result = {}
    for level in sorted(level_errors):
        result[f"level_{level}_err_mv"] = level_errors[level] * 1e3
        result[f"ripple_{level}_mv"] = ripples[level] * 1e3
    result["level_err_mv"] = max(abs(level_errors[level]) for level in LEVELS) * 1e3
    result["level_spread_mv"] = (max(level_errors.values()) - min(level_errors.values())) * 1e3
    result["ripple_mv"] = max(ripples.values()) * 1e3
    result["settle_us"] = settle * 1e6
    result["ref_current_ua"] = max(currents.values()) * 1e6
    return result


def main(folder):
    try:
        data = records.read_wrdata(os.path.join(folder, "dcgen.txt"))
        result = figures(data)
    except (OSError, ValueError) as error:
        print(f"dcgen: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ".")))
