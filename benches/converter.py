import os
import sys

import numpy as np

from duntone import design, measure, records

SAMPLE_RATE = design.FCLK / 4
SAMPLE_DELAY = 200e-9  # into the hold, as the tone bench reads it
TRACK_GUARD = 5e-9  # before the track switch opens
FIT_START = 12e-6  # rcout and the first resets have settled long before
LEAST_SAMPLES = 180
COLUMNS = ("v(out)", "v(adc)", "v(track)", "v(xadc.xtrack.gate)", "v(xadc.xreset.gate)", "v(vcm)")


def figures(data, vdd):
    missing = [name for name in ("time", *COLUMNS) if name not in data]
    if missing:
        raise records.MeasurementError(f"the record has no {', '.join(missing)}")
    time = data["time"]
    track = data["v(track)"]
    if track.max() < 0.8 * vdd or track.min() > 0.2 * vdd:
        raise records.MeasurementError(f"TRACK spans {track.min():.3g} to {track.max():.3g} V")

    # HELD SAMPLES
    holds = records.falling_edges(time, track, vdd / 2)
    holds = holds[(holds >= FIT_START) & (holds + SAMPLE_DELAY <= time[-1])]
    if holds.size < LEAST_SAMPLES:
        raise records.MeasurementError(f"only {holds.size} held samples after {FIT_START * 1e6:g} us")
    held, _ = records.held_samples(time, data["v(adc)"], holds, SAMPLE_DELAY)

    # FIT
    amplitude, phase, offset = measure.fit_sine(held, design.F0, SAMPLE_RATE)
    n = np.arange(held.size)
    fitted = amplitude * np.sin(2 * np.pi * design.F0 * n / SAMPLE_RATE + phase) + offset
    harmonics = measure.fit_harmonics(held, design.F0, SAMPLE_RATE)

    # SETTLING WITHIN THE TRACK
    ends = holds - TRACK_GUARD
    track_error = np.abs(np.interp(ends, time, data["v(adc)"]) - np.interp(ends, time, data["v(out)"]))

    # GATE OXIDE
    # Each switch's gate against both of its channel terminals, over the whole run
    adc = data["v(adc)"]
    stress = max(np.abs(data["v(xadc.xtrack.gate)"] - data["v(out)"]).max(),
                 np.abs(data["v(xadc.xtrack.gate)"] - adc).max(),
                 np.abs(data["v(xadc.xreset.gate)"] - data["v(vcm)"]).max(),
                 np.abs(data["v(xadc.xreset.gate)"] - adc).max())

    return {
        "residual_mv": np.abs(held - fitted).max() * 1e3,
        "thd_dbc": harmonics.thd_dbc,
        "hd2_dbc": harmonics.hd_dbc(2),
        "hd3_dbc": harmonics.hd_dbc(3),
        "amp_vpp": 2 * amplitude,
        "offset_mv": (offset - design.VCM) * 1e3,
        "track_error_mv": track_error.max() * 1e3,
        "gate_oxide_v": stress,
    }


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        data = records.read_wrdata(os.path.join(folder, "converter.txt"))
        result = figures(data, vdd)
    except (OSError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ".")))
