#!/usr/bin/env python3
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import ladder  # noqa: E402

spec = importlib.util.spec_from_file_location("dcgen_bench", ROOT / "benches" / "dcgen.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OUT = ROOT / "benches" / "dcgen_dcbit.spice"
EDGE = 1e-9
POINTS_A_LINE = 6


def source_lines(sequence):
    """A PWL of 1 ns edges whose 50 % points fall on the bit grid, 0 V or vddd."""
    points = [(0.0, sequence[0])]
    for bit in range(1, len(sequence)):
        if sequence[bit] != sequence[bit - 1]:
            edge = bench.bit_time(bit)
            points += [(edge - EDGE / 2, sequence[bit - 1]), (edge + EDGE / 2, sequence[bit])]
    words = [f"{time * 1e9:.1f}n {'{vddd}' if value else '0'}" for time, value in points]
    lines = ["vbit pattern 0 dc 0 ac 1 pwl("]
    for index in range(0, len(words), POINTS_A_LINE):
        lines.append("+ " + " ".join(words[index:index + POINTS_A_LINE]))
    lines[-1] += ")"
    return lines


def main():
    sequence = bench.bits()
    level = bench.SEGMENTS[0][0]
    mid, vdc = ladder.waveforms(sequence[:bench.PERIOD_BITS], ladder.STAGE_RC["tt"])
    centre = ladder.OVERSAMPLE // 2
    lines = ["* DCBIT PATTERNS",
             "* Written by scripts/dcgen_bench_source.py from benches/dcgen.py and the pattern table; "
             "do not edit.",
             "* Levels and periods: " + ", ".join(f"k = {k} x {n}" for k, n in bench.SEGMENTS),
             *source_lines(sequence),
             "",
             "* START",
             f"* Both ladder nodes start where the ideal ladder at tt puts them at t = 0 with k = {level}.",
             f".ic v(xdut.mid)={bench.ideal(level) + mid[centre]:.6f} v(vdc)={bench.ideal(level) + vdc[centre]:.6f}"]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"bits = {len(sequence)}")
    print(f"stop_us = {bench.bit_time(len(sequence)) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
