"""Rejection of supply ripple at the output of the bench-fed chain."""
import math
import os
import sys

from duntone import records

RIPPLE = 100e3
CYCLES = 3
RATE = 40e6
PATTERN = 1e-6    # the bitstream's period


def main(folder):
    data = records.read_wrdata(os.path.join(folder, "ripple.txt"))
    time = data["time"]
    stop = time[-1]
    start = stop - CYCLES / RIPPLE

    # Means over whole bitstream periods drop the pattern and the converter's kicks. Both sides
    # see the same boxcar, so its small loss at the ripple frequency cancels in the ratio.
    length = round(PATTERN * RATE)
    supply = records.block_means(records.resample(time, data["v(vdda)"], start, stop, RATE), length)
    out = records.block_means(records.resample(time, data["v(out)"], start, stop, RATE), length)
    (supply_ripple,), _ = records.fit_tones(supply, [RIPPLE], 1 / PATTERN, trend=True)
    (out_ripple,), _ = records.fit_tones(out, [RIPPLE], 1 / PATTERN, trend=True)

    print(f"ripple_in_mv = {supply_ripple[0] * 1e3:.4f}")
    print(f"ripple_out_mv = {out_ripple[0] * 1e3:.5f}")
    print(f"rejection_db = {20 * math.log10(supply_ripple[0] / out_ripple[0]):.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
