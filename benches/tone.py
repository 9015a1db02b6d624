"""Tone amplitude and purity of the whole chain against the resonator's amplitude equation."""
import os
import sys

import numpy as np

from duntone import chain, design, measure, records, resonator

CLOCK = 1 / design.FCLK
AMPLITUDE_CLOCKS = (400, 800)  # the specification's fit window, counted from reset
PURITY_CLOCKS = 1600  # the last of the run, for the harmonics
FEEDTHROUGH_CLOCKS = 400  # the last of the run
SAMPLE_RATE = design.FCLK / 4
SAMPLE_DELAY = 200e-9  # into the hold, well clear of the reset that ends it
OUT_RATE = 40e6
RESET = 1.1885e-6  # logic reset released in P1 of clock 4
CLOCKS = 2000
BITS = CLOCKS
BIT_DELAY = 40e-9  # into P1, so that the last read lands before the run ends
V2_LEAD = 3e-9  # before P1 falls, where int2 has settled and its input switch still closes
START_LIMIT = 0.01  # of the fitted tone's span


def main(folder):
    data = records.read_wrdata(os.path.join(folder, "tone.txt"))
    time = data["time"]
    stop = time[-1]
    if abs(stop - (RESET + CLOCKS * CLOCK)) > 20e-9:
        raise SystemExit(f"the tone record ends at {stop:.6e} s, short of the deck's stop")
    start, end = (RESET + clocks * CLOCK for clocks in AMPLITUDE_CLOCKS)
    purity_start = stop - PURITY_CLOCKS * CLOCK
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # AMPLITUDE
    holds = records.falling_edges(time, data["v(track)"], vdd / 2)
    holds = holds[(holds >= RESET) & (holds + SAMPLE_DELAY <= stop)]
    held, instants = records.held_samples(time, data["v(adc)"], holds, SAMPLE_DELAY)
    fitted = (holds >= start) & (holds < end)
    if np.count_nonzero(fitted) < 90:
        raise SystemExit(f"only {np.count_nonzero(fitted)} held samples in the fit window")
    held_amplitude, held_phase, held_offset = measure.fit_sine(held[fitted], design.F0, SAMPLE_RATE)

    out = records.resample(time, data["v(out)"], start, end, OUT_RATE)
    out_amplitude, _, _ = measure.fit_sine(out, design.F0, OUT_RATE)

    tone = resonator.setting_amplitude(resonator.product_setting())
    predicted = design.predicted_amplitude(tone)

    # HARMONICS OF THE HELD TONE AND OF V2 AT THE END OF P1
    held_purity = measure.fit_harmonics(held[holds >= purity_start], design.F0, SAMPLE_RATE)
    ends = records.falling_edges(time, data["v(xdut.p1)"], vdd / 2) - V2_LEAD
    ends = ends[ends >= purity_start]
    v2 = np.interp(ends, time, data["v(xdut.v2)"])
    if ends.size < PURITY_CLOCKS - 2 or np.ptp(np.diff(ends)) > 5e-9:
        raise SystemExit(f"{ends.size} P1 phases, not evenly spaced, in the last {PURITY_CLOCKS} clocks")
    v2_purity = measure.fit_harmonics(v2, design.F0, design.FCLK)

    # BITSTREAM AGAINST THE MODEL
    bits, _ = chain.read_bits(time, data["v(xdut.bit)"], data["v(xdut.p1)"], vdd, RESET, BIT_DELAY)
    errors = chain.bit_errors(bits, chain.model_bits(BITS))

    # START OF THE VALID TONE
    expected = chain.tone_at(instants, held_amplitude, held_phase, held_offset, design.F0,
                             instants[fitted][0])
    residual = np.abs(held - expected)[fitted].max()
    # A tone whose held samples leave the band inside the fit window has no start time. Its
    # amplitude and bits still stand, so they are printed and the reason goes to the log.
    try:
        valid = chain.settled_from(instants, held, expected, START_LIMIT * 2 * held_amplitude,
                                   instants[fitted][0])
        unsettled = None
    except records.MeasurementError as error:
        valid = None
        unsettled = f"tone: no start time: {error}"

    # CLOCK FEEDTHROUGH WHILE THE CONVERTER HOLDS
    ripple = chain.hold_ripple(time, data["v(out)"], data["v(track)"], vdd,
                               stop - FEEDTHROUGH_CLOCKS * CLOCK)

    print(f"predicted_vpp = {2 * predicted:.6f}")
    print(f"amp_vpp = {2 * held_amplitude:.6f}")
    print(f"amp_err_pct = {abs(held_amplitude - predicted) / predicted * 100:.4f}")
    print(f"out_amp_err_pct = {abs(out_amplitude - predicted) / predicted * 100:.4f}")
    print(f"offset_mv = {(held_offset - design.VCM) * 1e3:.3f}")
    print(f"bit_errors = {errors}")
    print(f"fit_residual_mv = {residual * 1e3:.3f}")
    if valid is not None:
        print(f"start_us = {(valid - RESET) * 1e6:.3f}")
    print(f"clock_feedthrough_mv = {ripple.max() * 1e3:.3f}")
    print(f"clock_feedthrough_median_mv = {np.median(ripple) * 1e3:.3f}")
    print(f"thd_dbc = {held_purity.thd_dbc:.2f}")
    for order in sorted(held_purity.harmonics):
        print(f"hd{order}_dbc = {held_purity.hd_dbc(order):.2f}")
    print(f"sinad_db = {held_purity.sinad_db:.2f}")
    print(f"v2_thd_dbc = {v2_purity.thd_dbc:.2f}")
    print(f"v2_hd2_dbc = {v2_purity.hd_dbc(2):.2f}")
    if unsettled:
        print(unsettled, file=sys.stderr)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
