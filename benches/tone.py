"""Tone amplitude of the whole chain against the resonator's amplitude equation."""
import os
import sys

from duntone import design, measure, records, resonator

CLOCK = 1 / design.FCLK
FIT_CLOCKS = 400
SAMPLE_RATE = design.FCLK / 4
SAMPLE_DELAY = 200e-9  # into the hold, well clear of the reset that ends it
OUT_RATE = 40e6


def main(folder):
    data = records.read_wrdata(os.path.join(folder, "tone.txt"))
    time = data["time"]
    stop = time[-1]
    start = stop - FIT_CLOCKS * CLOCK

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    holds = records.falling_edges(time, data["v(track)"], vdd / 2)
    holds = holds[(holds >= start) & (holds + SAMPLE_DELAY <= stop)]
    held, _ = records.held_samples(time, data["v(adc)"], holds, SAMPLE_DELAY)
    if held.size < 90:
        raise SystemExit(f"only {held.size} held samples in the fit window")
    held_amplitude, _, held_offset = measure.fit_sine(held, design.F0, SAMPLE_RATE)

    out = records.resample(time, data["v(out)"], start, stop, OUT_RATE)
    out_amplitude, _, _ = measure.fit_sine(out, design.F0, OUT_RATE)

    tone = resonator.setting_amplitude(resonator.product_setting())
    predicted = design.predicted_amplitude(tone)

    print(f"predicted_vpp = {2 * predicted:.6f}")
    print(f"amp_vpp = {2 * held_amplitude:.6f}")
    print(f"amp_err_pct = {abs(held_amplitude - predicted) / predicted * 100:.4f}")
    print(f"out_amp_err_pct = {abs(out_amplitude - predicted) / predicted * 100:.4f}")
    print(f"offset_mv = {(held_offset - design.VCM) * 1e3:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
