#!/usr/bin/env python3
import argparse
import multiprocessing
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import ladder, patterns  # noqa: E402

HEADER = """\
# Patterns of memory B for levels 256 to 512, written by scripts/dcgen_patterns.py from
# patterns.search; do not edit. A line is the level and bits 0 to 1023 as hex digits, bit 0 the
# most significant bit of the first digit. Levels above 512 are the complements of these.
"""


def build(level):
    bits = patterns.search(level)
    return level, bits, ladder.ripple(bits, ladder.FASTEST_RC)


def main():
    parser = argparse.ArgumentParser(description="Search the DC generator's patterns and write their table.")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", type=pathlib.Path, default=patterns.TABLE)
    arguments = parser.parse_args()

    levels = range(patterns.FIRST_LEVEL, patterns.MIDDLE_LEVEL + 1)
    with multiprocessing.Pool(arguments.jobs) as pool:
        found = pool.map(build, levels)
    arguments.out.write_text(HEADER + "".join(patterns.table_line(level, bits) + "\n"
                                              for level, bits, _ in found))
    worst = max(found, key=lambda item: item[2])
    print(f"levels = {len(found)}")
    print(f"worst_ripple_mv = {worst[2] * 1e3:.4f} at k = {worst[0]} (and {1024 - worst[0]}), "
          f"stage RC {ladder.FASTEST_RC * 1e6:.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
