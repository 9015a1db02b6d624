#!/usr/bin/env python3
import importlib.util
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import block_figures, design, digitise, digitiser_model, filter_model  # noqa: E402
from duntone import patterns, records, resonator  # noqa: E402
from duntone.block_figures import CharacterisationError  # noqa: E402
from duntone.filter_model import ModelError  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model")
cmp_bench = load("cmp")
dcgen_bench = load("dcgen")

BLOCKS = ROOT / "benches" / "digitise_blocks.sp"
DCGEN = ROOT / "benches" / "dcgen.sp"
TRIP_LEVELS = ("0.5", "0.7", "0.9", "1.1", "1.3")
MIDDLE = "0.9"                # run through the whole test pattern, for the hysteresis
LADDER_BAND = (10.0, 1e6)     # Hz over which the ladder's two stages are fitted
FIRST_BIT_SEARCH = 64         # clocks after the start in which the tone's first bit is found

# LEVEL SET AND WAIT
# The set covers the references with room for the comparator's 5 mV offset, its trip errors and
# the tone's own error. The wait leaves an eighth of a level step in VDC.
TONE_LOW, TONE_HIGH = design.VREFN, design.VREFP
COVER_MARGIN = 12e-3
SETTLE_BAND = 0.125

# BREAKDOWN PASSES
# Each leaves out some of the blocks' errors: the trip points' dependence on AIN (held at their
# middle value), the level errors (no edge charge), and in the last also the comparator's
# noise and hysteresis, which leaves the ladder's ripple and settling.
PASSES = ("full", "no_bow", "no_level_error", "neither", "ladder_only")


# BLOCK FIGURES

def trip_error(data, vdd):
    """The comparator's trip point less VCM + 2 (VDC - VCM), where the bench's search ends."""
    search = cmp_bench.SEARCH_CYCLES
    missing = [name for name in ("time", "v(est)", "v(vdc)", "v(strobe)", "v(cmp)", "v(track)")
               if name not in data]
    if missing:
        raise records.MeasurementError(f"the trip record has no {', '.join(missing)}")
    time_s = data["time"]
    samples = records.falling_edges(time_s, data["v(track)"], vdd / 2)
    strobes = records.rising_edges(time_s, data["v(strobe)"], vdd / 2)
    if samples.size <= search or strobes.size <= search:
        raise records.MeasurementError(f"{samples.size} samples and {strobes.size} strobes, "
                                       f"not the {search + 1} that the search needs")
    lags = strobes[:search + 1] - samples[:search + 1]
    if lags.min() < cmp_bench.STROBE_WINDOW[0] or lags.max() > cmp_bench.STROBE_WINDOW[1]:
        raise records.MeasurementError("STROBE does not follow the converter's sample")
    decided = np.interp(strobes[:search] + cmp_bench.DECISION_LIMIT, time_s, data["v(cmp)"]) > vdd / 2
    if decided.all() or not decided.any():
        raise records.MeasurementError("no trip point within the search")
    trip = np.interp(samples[search], time_s, data["v(est)"])
    vdc = np.interp(strobes[search], time_s, data["v(vdc)"])
    return trip - (design.VCM + (vdc - design.VCM) / digitise.AIN_GAIN)


def comparator(folder, vdd):
    """Trip errors against AIN, the hysteresis and the AIN-referred sampled noise."""
    trips = []
    for level in TRIP_LEVELS:
        data = records.read_wrdata(folder / f"trip_{level}.txt")
        trips.append((float(level), trip_error(data, vdd)))
    middle = cmp_bench.level_figures(records.read_wrdata(folder / f"trip_{MIDDLE}.txt"), float(MIDDLE), vdd)
    if middle["wrong"]:
        raise records.MeasurementError(f"{middle['wrong']} wrong test decisions at {MIDDLE} V")
    return trips, middle["hysteresis_mv"] * 1e-3, cmp_bench.read_noise(folder)


def ladder(folder):
    data = block_figures.read(folder / "ladder_ac.txt", "frequency")
    try:
        frequency = data["frequency"]
        band = (frequency >= LADDER_BAND[0]) & (frequency <= LADDER_BAND[1])
        columns = [data[f"real(v({name}))"][band] + 1j * data[f"imag(v({name}))"][band]
                   for name in ("ladvdc", "xladder.mid", "ladref")]
    except KeyError as error:
        raise records.MeasurementError(f"the ladder's response has no {error}") from None
    return digitiser_model.ladder_constants(frequency[band], *columns)


# AIN

def first_bit_clock(bits):
    """The clock in which the model's bits start to follow the product tone's from its load.

    The logic loads the tone at the edge where the record counter starts, and gives its first
    bit at the next edge, which the model shows in the clock after the load.
    """
    expected = [int(level > 0) for level in resonator.run(resonator.product_setting(), 512)[1]]
    for clock in range(1, FIRST_BIT_SEARCH):
        if list(bits[clock:clock + len(expected)].astype(int)) == expected:
            return clock
    raise ModelError("the model's bits never follow the product tone's from its load")


def recorded_period(product):
    """OUT at each STROBE of one period of the tone, from the record's first sample on.

    The record's first sample is taken in the first of the four clocks from the tone's first
    bit in which the converter samples. The period is read after the settling clocks and
    wraps within them, as the tone repeats.
    """
    start = first_bit_clock(product["bit"])
    holds = np.nonzero(product["hold"] > 0)[0]
    if holds.size == 0:
        raise ModelError("the model's converter never samples")
    phase = holds[0] % digitise.STROBE_CLOCKS
    first = model.SETTLE_CLOCKS + start + (phase - start) % digitise.STROBE_CLOCKS
    instants = first + digitise.STROBE_CLOCKS * np.arange(design.RECORD // digitise.STROBE_CLOCKS)
    instants = model.SETTLE_CLOCKS + (instants - model.SETTLE_CLOCKS) % design.RECORD
    if instants.max() >= product["sample"].size or not np.all(product["hold"][instants] > 0):
        raise ModelError("the record's STROBEs do not fall on the converter's samples")
    return product["sample"][instants]


# PASSES

def pass_parameters(scalars, trips, name):
    values = dict(scalars)
    table = list(trips)
    if name in ("no_bow", "neither", "ladder_only"):
        middle = float(np.interp(design.VCM, [level for level, _ in trips], [error for _, error in trips]))
        table = [(level, middle) for level, _ in trips]
    if name in ("no_level_error", "neither", "ladder_only"):
        values["dcgen.edge_step_v"] = 0.0
    if name == "ladder_only":
        values["noise_scale"] = 0.0
        values["cmp.hysteresis_v"] = 0.0
    return values, {"cmp.trip": table}


def main():
    started = time.time()
    cpu_start = os.times()
    try:
        environment = model.environment()
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]

        # BLOCK SIMULATIONS
        model.simulate_blocks(folder / "blocks", header, netlist)
        model.simulate(DCGEN, folder / "dcgen", header, netlist)
        model.simulate(BLOCKS, folder / "digitise", header, netlist)

        # FILTER MODEL
        scalars, tables, figures = model.parameters(folder / "blocks", environment)
        params = folder / "model_params.txt"
        filter_model.write_params(params, scalars, tables)
        binary = filter_model.build(folder)
        product = filter_model.run(binary, params, folder / "product.txt",
                                   model.SETTLE_CLOCKS + design.RECORD)
        ain = recorded_period(product)

        # DCGEN AND CMP PARAMETERS
        dcgen = dcgen_bench.figures(records.read_wrdata(folder / "dcgen" / "dcgen.txt"))
        level_errors = {k: dcgen[f"level_{k}_err_mv"] * 1e-3 for k in dcgen_bench.LEVELS}
        constants, misfit = ladder(folder / "digitise")
        slow, fast = digitiser_model.ladder_modes(**constants)
        edge, edge_misfit = digitiser_model.edge_step(level_errors, constants["tau1"])
        trips, hysteresis, noise = comparator(folder / "digitise", vdd)

        base = {"vcm": design.VCM, "vrefp": design.VREFP, "vrefn": design.VREFN, "noise_scale": 1.0,
                "seed": 1, **digitiser_model.timing(),
                "dcgen.tau1_s": constants["tau1"], "dcgen.tau2_s": constants["tau2"],
                "dcgen.tau21_s": constants["tau21"], "dcgen.edge_step_v": edge,
                "cmp.ain_gain": digitise.AIN_GAIN, "cmp.hysteresis_v": hysteresis, "cmp.noise_v": noise}

        # LEVELS AND WAITS
        level_set = digitise.covering(TONE_LOW, TONE_HIGH, COVER_MARGIN, design.VREFP, design.VREFN,
                                      design.VCM)
        step = (design.VREFP - design.VREFN) / digitise.PATTERN_BITS
        waits = []
        previous = patterns.MIDDLE_LEVEL   # memory B's reset content, 01 repeated
        for level in level_set:
            change = digitise.dc_level(level, design.VREFP, design.VREFN) - \
                digitise.dc_level(previous, design.VREFP, design.VREFN)
            waits.append(digitise.settle_clocks(change, slow, fast, SETTLE_BAND * step))
            previous = level

        # DIGITISER
        paths = []
        for name in PASSES:
            path = folder / f"digitise_{name}.txt"
            digitiser_model.write_params(path, *pass_parameters(base, trips, name))
            paths.append(path)
        runs = digitiser_model.run(digitiser_model.build(folder, len(PASSES)), paths, folder / "digitiser",
                                   ain, level_set, waits)
        window = ain[:digitise.WINDOW]
        results = {name: digitiser_model.figures(decisions, level_set, window, design.VREFP, design.VREFN,
                                                 design.VCM)
                   for name, (decisions, _) in zip(PASSES, runs)}
        quantised = digitise.tone(digitise.digitise(window, level_set, design.VREFP, design.VREFN,
                                                    design.VCM))
        summary = runs[0][1]
    except (CharacterisationError, ModelError, ValueError, OSError, KeyError,
            subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    full = results["full"]
    print(f"amp_err_pct = {full['amp_err_pct']:.4f}")
    print(f"thd_dbc = {full['thd_dbc']:.3f}")
    print(f"ref_thd_dbc = {full['ref_thd_dbc']:.3f}")
    print(f"thd_diff_db = {full['thd_diff_db']:.3f}")
    print(f"hd2_dbc = {full['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {full['hd3_dbc']:.3f}")
    print(f"sinad_db = {full['sinad_db']:.3f}")
    print(f"offset_mv = {full['offset_mv']:.4f}")
    print(f"amp_vpp = {full['amp_vpp']:.6f}")
    print(f"ref_amp_vpp = {full['ref_amp_vpp']:.6f}")
    for name in PASSES[1:]:
        print(f"thd_{name}_dbc = {results[name]['thd_dbc']:.3f}")
        print(f"hd2_{name}_dbc = {results[name]['hd2_dbc']:.3f}")
        print(f"amp_err_{name}_pct = {results[name]['amp_err_pct']:.4f}")
    print(f"thd_quantised_dbc = {quantised.thd_dbc:.3f}")

    ideal = np.array([digitise.dc_level(k, design.VREFP, design.VREFN) for k in level_set])
    errors = summary["mean"] - ideal
    ripples = summary["high"] - summary["low"]
    print(f"levels = {len(level_set)}")
    print(f"first_level = {level_set[0]}")
    print(f"last_level = {level_set[-1]}")
    for k in dcgen_bench.LEVELS:
        print(f"level_{k}_err_mv = {errors[level_set.index(k)] * 1e3:.4f}")
        print(f"bench_level_{k}_err_mv = {level_errors[k] * 1e3:.4f}")
    print(f"level_err_max_mv = {np.max(np.abs(errors)) * 1e3:.4f}")
    print(f"level_err_max_k = {level_set[int(np.argmax(np.abs(errors)))]}")
    print(f"ripple_max_mv = {ripples.max() * 1e3:.4f}")
    print(f"ripple_max_k = {level_set[int(np.argmax(ripples))]}")
    print(f"wait_first_us = {summary['wait'][0] / design.FCLK * 1e6:.2f}")
    print(f"wait_step_us = {np.median(summary['wait'][1:]) / design.FCLK * 1e6:.2f}")
    print(f"ladder_tau1_us = {constants['tau1'] * 1e6:.3f}")
    print(f"ladder_tau2_us = {constants['tau2'] * 1e6:.3f}")
    print(f"ladder_tau21_us = {constants['tau21'] * 1e6:.3f}")
    print(f"ladder_slow_us = {slow * 1e6:.3f}")
    print(f"ladder_fast_us = {fast * 1e6:.3f}")
    print(f"ladder_misfit_pct = {misfit * 100:.3f}")
    print(f"edge_step_uv = {edge * 1e6:.4f}")
    print(f"edge_misfit_mv = {edge_misfit * 1e3:.4f}")
    for level, error in trips:
        print(f"trip_{f'{level:.1f}'.replace('.', 'v')}_mv = {error * 1e3:.4f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    whole = filter_model.tone_figures(product["sample"][-design.RECORD:])
    print(f"model_amp_vpp = {2 * whole['amplitude_v']:.6f}")
    for name in ("ota1_gain_db", "ota2_gain_db"):
        print(f"{name} = {figures[name]:.4g}")
    cpu = os.times()
    used = (cpu.children_user + cpu.children_system + cpu.user + cpu.system
            - cpu_start.children_user - cpu_start.children_system - cpu_start.user - cpu_start.system)
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {used:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
