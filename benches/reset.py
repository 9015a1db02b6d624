#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import resonator  # noqa: E402

SOURCES = ["rtl/resonator.sv", "rtl/duntone_logic.sv", "rtl/resonator_cosim.sv",
           "rtl/duntone_logic_cosim.sv", "benches/reset_tb.sv"]
MINIMUM_EDGES = 4000

# RELEASE SWEEP
RELEASES = 15
RECORDED = 600
# A release this close to the edge may be taken on either side of it by the first stage.
WINDOW = 0.5e-9


def release_errors(offset, core, wrapper, model):
    """Bits of the core and of its wrapper that differ from the model started on a whole edge.

    Bit k is read after the k-th rising edge from the one nearest the release. The loop must
    step first on the edge RESET_STAGES after the release, or one later when rst falls after
    the edge, and either is taken inside the window.
    """
    if len(core) != RECORDED or len(wrapper) != RECORDED:
        raise ValueError(f"release at {offset} s: {len(core)} and {len(wrapper)} bits recorded")
    first = resonator.RESET_STAGES
    if offset > WINDOW:
        starts = [first + 1]
    elif offset < -WINDOW:
        starts = [first]
    else:
        starts = [first, first + 1]

    best = None
    for start in starts:
        expected = "0" * start + model[:RECORDED - start]
        errors = sum(a != b for a, b in zip(core, expected))
        errors += sum(a != b for a, b in zip(wrapper, expected))
        if best is None or errors < best:
            best = errors
    return best


def model_bits():
    _, levels, _ = resonator.run(resonator.product_setting(), RECORDED)
    return "".join("1" if level > 0 else "0" for level in levels)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"

    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                               + [str(ROOT / source) for source in SOURCES],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + build.stderr)
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    releases = re.findall(r"^release (\S+) (\S+) (\S+)$", run.stdout, re.MULTILINE)
    print("".join(line + "\n" for line in run.stdout.splitlines() if not line.startswith("release ")),
          end="")
    edges = re.search(r"^edges = (\d+)$", run.stdout, re.MULTILINE)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not edges or not unknown:
        print("error: the reset test did not finish\n" + run.stderr, file=sys.stderr)
        return 1
    if int(edges.group(1)) < MINIMUM_EDGES:
        print(f"error: only {edges.group(1)} clock edges were checked", file=sys.stderr)
        return 1
    if len(releases) != RELEASES:
        print(f"error: {len(releases)} releases recorded, not {RELEASES}", file=sys.stderr)
        return 1

    model = model_bits()
    mismatches = 0
    for offset, core, wrapper in releases:
        try:
            errors = release_errors(float(offset) * 1e-9, core, wrapper, model)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        if errors:
            print(f"release {offset} ns from the edge: {errors} bits off the model")
        mismatches += errors
    print(f"release_cases = {len(releases)}")
    print(f"release_mismatches = {mismatches}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
