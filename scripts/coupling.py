"""Print the extracted capacitance from S and Y to DL, F and every clock of int1."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from duntone.coupling import NetlistError, coupling, gain_error_pct  # noqa: E402

LIMIT_FF = 1.0
UNIT_FF = 101.0  # a 6.92 um square cap_mim_m3_1 unit: 2 fF/um2 and 0.19 fF/um of edge


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/int1.spice")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        rows = coupling(text)
        gain = gain_error_pct(text, UNIT_FF * 1e-15)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    over = 0
    for node, target, farads, units in rows:
        femto = farads * 1e15
        if units:
            # the plate edges of the units themselves, which every unit carries alike
            print(f"{node.lower()}_{target.lower()}_ff = {femto:.4g}  ({units} units, "
                  f"{femto / units:.4g} fF a unit)")
        else:
            print(f"{node.lower()}_{target.lower()}_ff = {femto:.4g}")
            if femto >= LIMIT_FF:
                over += 1
    print(f"dc_gain_parasitic_pct = {gain:.4g}")
    print(f"over_limit = {over}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
