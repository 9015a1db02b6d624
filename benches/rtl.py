#!/usr/bin/env python3
import math
import os
import pathlib
import random
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import measure, patterns, resonator  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in ("resonator.sv", "duntone_logic.sv")] + [
    ROOT / "benches" / "rtl_tb.sv"]
EXAMPLE_CYCLES = 16384
# The largest amplitude that configure() takes at 80 kHz, where x1's noise comes closest to the
# range flag
ACCEPTED = (80e3, 0.51, 0.0, 5)  # f0, amplitude, phase, shift


def workdir():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "rtl")
    path = pathlib.Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


# STIMULUS
# Every cycle carries a label, so that the checks below can find the cycles they look at. A row
# is (rst, cfg_data, cfg_enable, cfg_target, CMP, label). CMP is random on every cycle, so that
# a sample taken on the wrong edge shows.

NOISE = random.Random(163)
DECISIONS = random.Random(1024)
PATTERN_SEED = 4096
READ_CYCLES = 2 * patterns.MEMORY_BITS
# Fields of a trace row
DC_BIT, STROBE, CMP_OUT, CMP_FIRST = 10, 11, 12, 13
TRACE_FIELDS = 14


def row(rst, data, enable, label, target=0):
    return (rst, data, enable, target, DECISIONS.getrandbits(1), label)


def idle(cycles, enable, label="", noisy=False):
    """Cycles with cfg_data at 0, or random where noisy, since it must not matter there."""
    return [row(0, NOISE.getrandbits(1) if noisy else 0, enable, label) for _ in range(cycles)]


def reset(cycles, enable, label):
    return [row(1, NOISE.getrandbits(1), enable, label) for _ in range(cycles)]


def shift_in(setting, label="shift"):
    rows = [row(0, bit, 0, label) for bit in setting.frame()]
    return rows + [row(0, 0, 1, label + "_load")]


def write_memory(bits, strobe_phase, label):
    """Select memory B while cfg_enable is high, shift its frame, load, and select the loop again."""
    rows = [row(0, 0, 1, label + "_select", target=1)]
    rows += [row(0, bit, 0, label + "_shift", target=1) for bit in patterns.frame(bits, strobe_phase)]
    rows += [row(0, 0, 1, label + "_load", target=1)]
    return rows + [row(0, 0, 1, label + "_release")]


def random_pattern():
    source = random.Random(PATTERN_SEED)
    return [source.getrandbits(1) for _ in range(patterns.MEMORY_BITS)]


# Memory B writes: label, pattern, STROBE phase
WRITES = (("zeros", patterns.pattern(0), 1), ("ones", patterns.pattern(1024), 2),
          ("alternating", patterns.first_order(512), 3), ("random", random_pattern(), 0),
          ("level_333", patterns.pattern(333), 2))


def frame_word(setting):
    return int("".join(str(bit) for bit in setting.frame()), 2)


def stimulus():
    product = resonator.product_setting()
    example = resonator.example_setting()
    overdriven = resonator.raw_setting(resonator.FCLK, resonator.F0, 0.95)
    moved = resonator.configure(resonator.FCLK, 20e3, 0.25, 0.7)
    accepted = resonator.configure(resonator.FCLK, *ACCEPTED)
    wide = resonator.raw_setting(resonator.FCLK, resonator.F0, 0.58)
    limit = resonator.RANGE_LIMIT
    bounds = {name: resonator.Setting(product.shift, product.a2, x1, 0) for name, x1 in (
        ("at_limit", limit), ("above_limit", limit + 1),
        ("at_negative_limit", -limit), ("below_negative_limit", -limit - 1))}

    rows = reset(4, 0, "reset")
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
    rows += idle(2000, 1, "moved", noisy=True)

    # One low clock of cfg_enable, so the load takes the frame moved on by one bit.
    rows += [row(0, 1, 0, "glitch")]
    rows += idle(200, 1, "glitched")

    for name, setting in bounds.items():
        rows += idle(1, 0)
        rows += shift_in(setting, name + "_shift")
        rows += idle(2, 1, name)
    rows += idle(1, 0)
    rows += shift_in(accepted, "accepted_shift")
    rows += idle(8192, 1, "accepted")
    rows += idle(1, 0)
    rows += shift_in(wide, "wide_shift")
    rows += idle(4096, 1, "wide")
    rows += idle(1, 0)
    rows += shift_in(overdriven, "overload_again_shift")
    rows += idle(400, 1, "overload_again")
    rows += reset(2, 1, "reset_again")
    rows += idle(1000, 1, "after_reset", noisy=True)

    # Reset with cfg_enable low and random cfg_data, which must not shift while the loop is held
    rows += reset(3, 0, "reset_low")
    rows += idle(resonator.RESET_STAGES, 0, "releasing", noisy=True)
    rows += idle(500, 0, "free_run")

    # Memory B while the product tone runs. The last write is followed by a resonator frame,
    # which must leave the pattern alone, and by a whole record from its load.
    rows += shift_in(product, "digitise_shift")
    for label, bits, strobe_phase in WRITES:
        rows += write_memory(bits, strobe_phase, label)
        rows += idle(READ_CYCLES, 1, label + "_read")
    rows += idle(1, 0)
    rows += shift_in(moved, "record_shift")
    rows += idle(resonator.RECORD + 200, 1, "record")
    settings = {"product": product, "example": example, "moved": moved}
    return rows, settings, bounds


# SIMULATION

def simulate(rows, folder):
    stimulus_file = folder / "rtl_stimulus.txt"
    trace_file = folder / "rtl_trace.txt"
    binary = folder / "rtl_tb.vvp"
    stimulus_file.write_text("".join(f"{r} {d} {e} {t} {c}\n" for r, d, e, t, c, _ in rows))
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

    trace = []
    for number, line in enumerate(trace_file.read_text().splitlines()):
        if not all(word.lstrip("-").isdigit() for word in line.split()):
            raise RuntimeError(f"unknown value in the trace at cycle {number}: {line}")
        trace.append(tuple(int(word) for word in line.split()))
    if len(trace) != len(rows) or any(len(fields) != TRACE_FIELDS for fields in trace):
        raise RuntimeError(f"trace holds {len(trace)} rows for {len(rows)} cycles")
    return trace


def expected(rows):
    """The loop sees cfg_enable held high while memory B is selected."""
    model = resonator.Resonator()
    memory = patterns.Memory()
    states = []
    for rst, data, enable, target, cmp, _ in rows:
        model.clock(rst, data, enable or target)
        memory.clock(rst, data, enable, target, cmp)
        states.append(model.state() + (model.shift, model.a2, model.frame) + memory.state())
    return states


def active_edges(rows):
    """Edges on which the logic runs, counted from the last release of rst, after each cycle."""
    counts, count, held = [], 0, 0
    for rst, *_ in rows:
        if rst:
            count, held = 0, resonator.RESET_STAGES
        elif held:
            held -= 1
        else:
            count += 1
        counts.append(count)
    return counts


# CHECKS

def main():
    folder = workdir()
    rows, settings, bounds = stimulus()
    try:
        trace = simulate(rows, folder)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    model = expected(rows)
    labels = [label for *_, label in rows]
    decisions = [cmp for *_, cmp, _ in rows]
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
    preset = frame_word(product)
    first = cycles("product")[0]
    check(trace[first - 1][1:3] == (product.x1, product.x2), "reset loads x1(0) and x2(0)")
    check(trace[first - 1][7:9] == (product.shift, product.a2), "reset loads a1 and a2")
    check(all(trace[index][9] == preset for index in cycles("reset") + cycles("reset_again")),
          "reset presets the shift register whatever cfg_data does")
    stages = resonator.RESET_STAGES
    check(all(trace[index][1:5] == (product.x1, product.x2, 0, 0) and trace[index][9] == preset
              for index in range(first, first + stages + 1)),
          "the loop is held for two edges after rst falls and loads the preset frame on the third")
    check(trace[first + stages + 1][1] != product.x1, "the loop steps on the fourth edge")

    # Shifting with enable low leaves the working registers alone
    shifting = cycles("example_shift")
    reference = resonator.Resonator()
    for rst, data, enable, *_ in rows[:shifting[0]]:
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
    def held(label, field):
        values = [trace[index][field] for index in cycles(label)]
        return 1 in values and all(values[values.index(1):])

    overload = cycles("overload")
    check(trace[overload[-1]][5] == 1, "0.95 of full scale flags an overload")
    check(trace[overload[-1]][6] == 1, "0.95 of full scale flags the range")
    check(held("overload", 5), "the overload flag holds once raised")
    check(held("overload", 6) and held("wide", 6), "the range flag holds once raised")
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
    check(all(trace[index][9] == frame_word(moved) for index in cycles("moved"))
          and all(trace[index][9] == preset for index in cycles("after_reset")),
          "cfg_data is ignored while cfg_enable is high")

    # One low clock of cfg_enable
    word = ((frame_word(moved) << 1) | 1) & ((1 << resonator.FRAME_BITS) - 1)
    glitched = resonator.Setting.from_frame(word)
    load = cycles("glitched")[0]
    check(trace[load][1:3] == (glitched.x1, glitched.x2)
          and trace[load][7:9] == (glitched.shift, glitched.a2),
          "one low clock of cfg_enable shifts one bit and loads the frame as it stands")

    # Range flag at its threshold, one step after each load
    for name, raised in (("at_limit", 0), ("above_limit", 1),
                         ("at_negative_limit", 0), ("below_negative_limit", 1)):
        index = cycles(name)[0]
        check(trace[index - 1][1] == bounds[name].x1 and trace[index][5:7] == (0, raised),
              f"x1 of {bounds[name].x1} gives out_of_range = {raised} alone")

    # Range flag at and beyond the accepted amplitude
    check(not any(trace[index][5] or trace[index][6] for index in cycles("accepted")),
          "the largest accepted amplitude at 80 kHz raises no flag")
    wide = cycles("wide")
    check(trace[wide[-1]][6] == 1 and not any(trace[index][5] for index in wide),
          "0.58 of full scale flags the range alone")

    # Reset with cfg_enable held high
    check(trace[cycles("overload_again")[-1]][5:7] == (1, 1), "both flags are raised before reset")
    check(all(trace[index][0] == 0 and trace[index][5:7] == (0, 0)
              for index in cycles("reset_again")), "reset clears bit_out and both flags")
    check(trace[cycles("reset_again")[-1]][1:3] == (product.x1, product.x2), "reset reloads")
    after = cycles("after_reset")
    check(all(trace[index][1:5] == (product.x1, product.x2, 0, 0)
              for index in after[:stages + 1]) and trace[after[stages + 1]][1] != product.x1,
          "with cfg_enable high through reset, the third edge after it reloads the preset")
    check(not any(trace[index][5] or trace[index][6] for index in after),
          "the product tone after reset raises no flag")

    # Release with cfg_enable low
    releasing = cycles("releasing")
    check(all(trace[index][1:5] == (product.x1, product.x2, 0, 0) and trace[index][9] == preset
              for index in releasing), "the loop and the shift register are held while rst releases")
    free_run = cycles("free_run")
    check(trace[free_run[0]][1] != product.x1 and trace[free_run[0]][9] == (preset << 1) & (
          (1 << resonator.FRAME_BITS) - 1), "the loop steps and shifts on the third edge after rst falls")
    check(not any(trace[index][5] or trace[index][6] for index in free_run),
          "the free-running product tone raises no flag")

    # MEMORY B
    edges = active_edges(rows)
    start = cycles("product")[0] + stages
    preset = patterns.RESET_PATTERN
    running = range(start, cycles("product")[-1] + 1)
    check(all(trace[index][DC_BIT] == preset[(index - start) % patterns.MEMORY_BITS]
              for index in running), "reset leaves level 512 in memory B, read from bit 0")
    check(all(trace[index][STROBE] == (edges[index] % patterns.PHASES == patterns.RESET_PHASE)
              for index in running), "STROBE takes phase 0 from reset")

    last_read = cycles("record")[999]
    for label, bits, strobe_phase in WRITES:
        load = cycles(label + "_load")[0]
        end = cycles(label + "_read")[-1] if label != WRITES[-1][0] else last_read
        check(all(trace[index][DC_BIT] == bits[(index - load) % patterns.MEMORY_BITS]
                  for index in range(load, end + 1)),
              f"memory B reads back the {label} pattern from bit 0 on the loading edge")
        check(all(trace[index][STROBE] == (edges[index] % patterns.PHASES == strobe_phase)
                  for index in range(load + 1, end + 1)),
              f"STROBE takes phase {strobe_phase} from the {label} write")

    # A memory B write leaves the loop running on its words and its frame alone
    written = {index for label, *_ in WRITES
               for part in ("_select", "_shift", "_load", "_release")
               for index in cycles(label + part)}
    reference = resonator.Resonator()
    untouched = True
    for index, (rst, data, enable, *_) in enumerate(rows):
        if index in written:
            reference.clock(0, 0, 1)
            state = reference.state() + (reference.shift, reference.a2, reference.frame)
            untouched &= trace[index][:10] == state and trace[index][9] == trace[index - 1][9]
        else:
            reference.clock(rst, data, enable)
    check(untouched, "a memory B write leaves the bitstream, the loop and its frame alone")

    # CMP is taken on the edge after STROBE rises and held until the next sample
    taken = True
    for index in range(cycles("digitise_shift")[0] + 1, len(trace)):
        before, now = trace[index - 1], trace[index]
        if before[STROBE]:
            taken &= now[CMP_OUT] == decisions[index]
        else:
            taken &= now[CMP_OUT] == before[CMP_OUT] and now[CMP_FIRST] == before[CMP_FIRST]
    check(taken, "cmp_out takes CMP on the edge after STROBE rises and holds it")

    # The first sample of each record, from the resonator load on
    load = cycles("record_shift_load")[0]
    record = range(load + 1, cycles("record")[-1] + 1)
    marks = [index for index in record if trace[index - 1][STROBE] and trace[index][CMP_FIRST]]
    due = [index + 1 for index in range(load, record[-1])
           if trace[index][STROBE] and (index - load) % resonator.RECORD < patterns.RECORD_MARK]
    check(len(marks) == 2 and marks == due and marks[1] - marks[0] == resonator.RECORD,
          f"cmp_first marks the STROBE on record clocks 0 to 3 of each record, at {marks}")
    check(sum(trace[index][STROBE] for index in range(load + 1, load + 1 + resonator.RECORD))
          == resonator.RECORD // patterns.PHASES, "a record holds 16384 samples")

    print(f"cycles = {len(trace)}")
    print(f"failures = {failures}")
    for name, value in example.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
