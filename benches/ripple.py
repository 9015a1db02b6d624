"""Rejection of supply ripple at the output, with the tone running."""
import math
import os
import sys

from duntone import design, records

RIPPLE = 100e3
CYCLES = 10
RATE = 40e6


def main(folder):
    data = records.read_wrdata(os.path.join(folder, "ripple.txt"))
    time = data["time"]
    stop = time[-1]
    start = stop - CYCLES / RIPPLE

    supply = records.resample(time, data["v(vdda)"], start, stop, RATE)
    out = records.resample(time, data["v(out)"], start, stop, RATE)
    (supply_ripple,), _ = records.fit_tones(supply, [RIPPLE], RATE)
    (_, out_ripple), _ = records.fit_tones(out, [design.F0, RIPPLE], RATE)

    print(f"ripple_in_mv = {supply_ripple[0] * 1e3:.4f}")
    print(f"ripple_out_mv = {out_ripple[0] * 1e3:.5f}")
    print(f"rejection_db = {20 * math.log10(supply_ripple[0] / out_ripple[0]):.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
