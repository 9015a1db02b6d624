#!/usr/bin/env python3
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import measure, resonator  # noqa: E402

SOURCES = [ROOT / "rtl" / "resonator.sv", ROOT / "benches" / "rtl_tb.sv"]
EXAMPLE_CYCLES = 16384


def workdir():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "rtl")
    path = pathlib.Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


# STIMULUS
# Every cycle carries a label, so that the checks below can find the cycles they look at.

def idle(cycles, enable, label=""):
    return [(0, 0, enable, label)] * cycles


def shift_in(setting, label="shift"):
    rows = [(0, bit, 0, label) for bit in setting.frame()]
    return rows + [(0, 0, 1, label + "_load")]


def stimulus():
    product = resonator.product_setting()
    example = resonator.example_setting()
    overdriven = resonator.raw_setting(resonator.FCLK, resonator.F0, 0.95)
    moved = resonator.configure(resonator.FCLK, 20e3, 0.3, 0.7)
    wide = resonator.raw_setting(resonator.FCLK, resonator.F0, 0.56)

    rows = [(1, 0, 0, "reset")] * 4
    rows += idle(4000, 1, "product")
    rows += idle(1, 0)
    rows += shift_in(example, "example_shift")
    rows += idle(EXAMPLE_CYCLES, 1, "example")
    rows += idle(1, 0)
    rows += shift_in(overdriven, "overload_shift")
    rows += idle(20000, 1, "overload")
    rows += idle(1, 0)
    rows += shift_in(product, "recover_shift")
    rows += idle(16384, 1, "recover")
    rows += idle(1, 0)
    rows += shift_in(moved, "moved_shift")
    rows += idle(2000, 1, "moved")
    rows += idle(1, 0)
    rows += shift_in(wide, "wide_shift")
    rows += idle(4096, 1, "wide")
    rows += [(1, 0, 1, "reset_again")] * 2
    rows += idle(1000, 1, "after_reset")
    return rows, {"product": product, "example": example, "moved": moved}


# SIMULATION

def simulate(rows, folder):
    stimulus_file = folder / "rtl_stimulus.txt"
    trace_file = folder / "rtl_trace.txt"
    binary = folder / "rtl_tb.vvp"
    stimulus_file.write_text("".join(f"{r} {d} {e}\n" for r, d, e, _ in rows))
    if trace_file.exists():
        trace_file.unlink()

    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}",
                          f"+trace={trace_file}"], capture_output=True, text=True)
    if run.returncode != 0 or f"cycles = {len(rows)}" not in run.stdout:
        raise RuntimeError("vvp failed:\n" + run.stdout + run.stderr)

    trace = [tuple(int(word) for word in line.split())
             for line in trace_file.read_text().splitlines()]
    if len(trace) != len(rows) or any(len(row) != 9 for row in trace):
        raise RuntimeError(f"trace holds {len(trace)} rows for {len(rows)} cycles")
    return trace


def expected(rows):
    model = resonator.Resonator()
    states = []
    for rst, data, enable, _ in rows:
        model.clock(rst, data, enable)
        states.append(model.state() + (model.shift, model.a2))
    return states


# CHECKS

def main():
    folder = workdir()
    rows, settings = stimulus()
    try:
        trace = simulate(rows, folder)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    model = expected(rows)
    labels = [label for *_, label in rows]
    failures = 0

    # Bit for bit, every cycle
    mismatches = [index for index, (rtl, ref) in enumerate(zip(trace, model)) if rtl != ref]
    if mismatches:
        first = mismatches[0]
        print(f"mismatch in {len(mismatches)} cycles, first at cycle {first} ({labels[first]}):")
        print(f"  rtl   {trace[first]}")
        print(f"  model {model[first]}")
    failures += len(mismatches)

    def cycles(label):
        return [index for index, name in enumerate(labels) if name == label]

    def check(condition, text):
        nonlocal failures
        if not condition:
            print(f"check failed: {text}")
            failures += 1

    # Product tone from reset
    product = settings["product"]
    first = cycles("product")[0]
    check(trace[first - 1][1:3] == (product.x1, product.x2), "reset loads x1(0) and x2(0)")
    check(trace[first - 1][7:9] == (product.shift, product.a2), "reset loads a1 and a2")

    # Shifting with enable low leaves the working registers alone
    shifting = cycles("example_shift")
    reference = resonator.Resonator()
    for rst, data, enable, _ in rows[:shifting[0]]:
        reference.clock(rst, data, enable)
    for index in shifting:
        reference.step()
        if trace[index][1:9] != reference.state()[1:] + (reference.shift, reference.a2):
            check(False, f"shifting changed the working registers at cycle {index}")
            break

    # The load edge
    example = settings["example"]
    load = cycles("example_shift_load")[0]
    check(trace[load][1:5] == (example.x1, example.x2, 0, 0), "enable's rise loads and clears")
    check(trace[load][7:9] == (example.shift, example.a2), "enable's rise copies a1 and a2")

    # Published example, fitted on the RTL's x1
    x1 = np.array([trace[load][1]] + [trace[index][1] for index in cycles("example")])
    x1 = x1[:EXAMPLE_CYCLES] / resonator.ONE
    try:
        frequency, size, phase, _ = measure.fit_sine_frequency(x1, resonator.EXAMPLE_FCLK)
        nominal = resonator.EXAMPLE_FCLK / 1024
        example = {
            "example_freq_err_ppm": f"{abs(frequency / nominal - 1) * 1e6:.4f}",
            "example_amp_err_pct": f"{abs(size - 1) * 100:.5f}",
            "example_phase_err_deg": f"{abs(math.degrees(phase)):.5f}",
        }
    except ValueError as error:
        check(False, f"the example cannot be fitted: {error}")
        example = {}
    check(not any(trace[index][5] or trace[index][6] for index in cycles("example")),
          "the example raises no flag")

    # Overload and its recovery
    overload = cycles("overload")
    check(trace[overload[-1]][5] == 1, "0.95 of full scale flags an overload")
    check(trace[overload[-1]][6] == 1, "0.95 of full scale flags the range")
    recover = cycles("recover")
    check(trace[recover[0]][5] == 0 and trace[recover[-1]][5] == 0, "a reload clears the overload")
    check(trace[recover[-1]][6] == 0, "a reload clears the range flag")
    recovered = np.array([trace[index][1] for index in recover]) / resonator.ONE
    recovered_size, _, _ = measure.fit_sine(recovered, resonator.F0, resonator.FCLK)
    check(abs(recovered_size - 1) < 1e-3, f"tone after recovery has amplitude {recovered_size:.5f}")

    # New setting shifted in while the product tone runs
    moved = settings["moved"]
    check(all(trace[index][7:9] == (product.shift, product.a2) for index in cycles("moved_shift")),
          "a1 and a2 hold while the new setting shifts in")
    load = cycles("moved_shift_load")[0]
    check(trace[load][1:3] == (moved.x1, moved.x2), "the new x1(0), x2(0) load")
    check(trace[load][7:9] == (moved.shift, moved.a2), "the new a2 loads")

    # Range flag alone at 0.56 of full scale
    wide = cycles("wide")
    check(trace[wide[-1]][6] == 1 and trace[wide[-1]][5] == 0,
          "0.56 of full scale flags the range alone")

    # Reset in the middle of a run
    check(trace[cycles("reset_again")[-1]][1:3] == (product.x1, product.x2), "reset reloads")

    print(f"cycles = {len(trace)}")
    print(f"failures = {failures}")
    for name, value in example.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
