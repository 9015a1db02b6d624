import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import resonator  # noqa: E402

DOC = ROOT / "doc" / "logic.md"
# a2 must stay under 1, so shift 6 reaches about fclk/51 and shift 5 about fclk/36.
TONES = [(1e3, 6), (2e3, 6), (5e3, 6), (resonator.F0, 6), (resonator.F0, 7), (12.5e3, 6),
         (15e3, 6), (20e3, 6), (20e3, 7), (20e3, 8), (25e3, 6), (30e3, 6), (40e3, 6), (40e3, 7),
         (50e3, 6), (60e3, 6), (70e3, 6), (80e3, 5), (100e3, 5)]
# A tone and its negative swing alike, so phases over half a turn cover every start.
PHASES = [index * math.pi / 4 for index in range(4)]
STEP = 0.005   # of full scale
TOP = 0.6      # of full scale, above any accepted amplitude
BEGIN = "<!-- amplitude limits: written by scripts/amplitude_limits.py -->"
END = "<!-- end of amplitude limits -->"


def accepted(f0, shift, amplitude, fclk=resonator.FCLK):
    """The first refusal over the phases, or None when configure() takes every phase."""
    for phase in PHASES:
        try:
            resonator.configure(fclk, f0, amplitude, phase, shift)
        except ValueError as error:
            return str(error).split(": ", 1)[-1]
    return None


def largest(f0, shift):
    """Largest multiple of STEP accepted at every phase, and why the next one up is refused."""
    resonator.tone_words(resonator.FCLK, f0, STEP, 0.0, shift)
    low, high = 0, round(TOP / STEP)
    reason = accepted(f0, shift, high * STEP)
    if reason is None:
        raise ValueError(f"{TOP} of full scale is accepted at {f0} Hz")
    while high - low > 1:
        middle = (low + high) // 2
        refusal = accepted(f0, shift, middle * STEP)
        if refusal is None:
            low = middle
        else:
            high, reason = middle, refusal
    if low == 0:
        raise ValueError(f"no amplitude is accepted at {f0} Hz")
    return low * STEP, reason


def bound(reason):
    for word in ("V1", "V2", "x1", "x2", "overloads"):
        if word in reason:
            return {"overloads": "overload", "x2": "x2 (saturation)", "x1": "x1 (range flag)"}.get(
                word, word)
    raise ValueError(f"unknown refusal: {reason}")


def table():
    lines = ["| f0 (kHz) | fclk/f0 | shift | largest amplitude (of full scale) | next step refused by |",
             "|---|---|---|---|---|"]
    for f0, shift in TONES:
        amplitude, reason = largest(f0, shift)
        lines.append(f"| {f0 / 1e3:.2f} | {resonator.FCLK / f0:.0f} | {shift} | {amplitude:.3f} | "
                     f"{bound(reason)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help="replace the table in doc/logic.md")
    args = parser.parse_args(argv)
    text = table()
    if not args.write:
        print(text)
        return 0
    doc = DOC.read_text()
    pattern = re.compile(re.escape(BEGIN) + r"\n(?:.*?\n)?" + re.escape(END), re.DOTALL)
    if not pattern.search(doc):
        print(f"error: {DOC} has no table between its markers", file=sys.stderr)
        return 1
    DOC.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", doc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
