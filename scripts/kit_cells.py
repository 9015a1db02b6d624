#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DEVICE = re.compile(r"^(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__\S+) w=(\S+)u l=(\S+)u$")
DIFFUSION_UM = 0.29  # source and drain extension of a single-finger device


def junctions(line):
    match = DEVICE.match(line)
    if not match:
        raise ValueError(f"unexpected device line: {line}")
    width = float(match.group(2)) * 1e-6
    length = float(match.group(3)) * 1e-6
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{match.group(1)} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def extract(text, cell):
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise ValueError(f"{cell} is not in the kit library")
    lines = []
    for line in match.group(0).splitlines():
        lines.append(junctions(line) if line.startswith("X") else line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Write kit standard cells with junction areas for ngspice.")
    parser.add_argument("cells", nargs="*", default=["sky130_fd_sc_hd__buf_2"])
    parser.add_argument("--out", default="build/kit")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()

    # Sizes such as w=650000u already read as 0.65 in the kit's micron models, so only
    # the junction areas are added. Without them the buffer runs about 10% fast.
    text = Path(args.pdk_root, LIBRARY).read_text()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        try:
            netlist = extract(text, cell)
        except ValueError as error:
            sys.exit(f"kit_cells: {error}")
        (out / f"{cell}.spice").write_text(netlist)
        print(f"wrote {out / cell}.spice")


if __name__ == "__main__":
    main()
