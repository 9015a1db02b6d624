#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/resonator.sv", "rtl/resonator_cosim.sv", "benches/reset_tb.sv"]
MINIMUM_EDGES = 4000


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

    print(run.stdout, end="")
    edges = re.search(r"^edges = (\d+)$", run.stdout, re.MULTILINE)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not edges or not unknown:
        print("error: the reset test did not finish\n" + run.stderr, file=sys.stderr)
        return 1
    if int(edges.group(1)) < MINIMUM_EDGES:
        print(f"error: only {edges.group(1)} clock edges were checked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
