#!/usr/bin/env python3
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from duntone import block_figures, design, filter_model  # noqa: E402
from duntone.block_figures import CharacterisationError  # noqa: E402
from duntone.filter_model import ModelError  # noqa: E402

DECKS = {"gain": ROOT / "benches" / "model_gain.sp", "loop": ROOT / "benches" / "model_blocks.sp",
         "jump": ROOT / "benches" / "model_jump.sp"}
SPICE_MINUTES = 10
SETTLE_CLOCKS = 4096          # the biquad's transient dies within some 700 clocks
RECORD = design.RECORD
RANGE_FRACTION = 0.54

# LOOP NETWORKS OF THE DECK, IN UNITS
INT1_FEEDBACK = design.C_INT1 + design.C_DAMP
INT1_SUMMING = design.C_DAC + design.C_FB + 0.6       # with S's wire
INT2_FEEDBACK = design.C_INT2
INT2_SUMMING = design.C_IN2 + 0.35                    # with S2's and R2's wires
INT2_SWITCH_SCALE = 8         # int2's summing-node switches are 0.5 um against bsw's 4 um


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not set: {', '.join(missing)}; run under signoff")
    return {name: os.environ[name] for name in names}


# BLOCK SIMULATIONS

def simulate(deck, folder, header, netlist, minutes=SPICE_MINUTES):
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    for old in folder.glob("*.txt"):
        old.unlink()
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise CharacterisationError(f"ngspice ran past {minutes} minutes in {folder}") from None

    # A failed operating point falls back to a transient one without an error, so its warnings
    # count as a failure too.
    log_text = (folder / "run.log").read_text().lower()
    if result.returncode != 0 or any(word in log_text for word in ("error", "singular", "stepping failed")):
        raise CharacterisationError(f"ngspice failed, see {folder / 'run.log'}")


def simulate_blocks(folder, header, netlist):
    # One run at a time, since signoff gives a bench one core
    for name, deck in DECKS.items():
        simulate(deck, folder / name, header, netlist)


def parameters(folder, environment_values):
    sweep = block_figures.read(folder / "gain" / "gain_sweep.txt", "v-sweep")
    loop = block_figures.read(folder / "loop" / "loop_ac.txt", "frequency")
    transient = block_figures.read(folder / "loop" / "transient.txt", "time")
    passive = block_figures.read(folder / "loop" / "passive_op.txt", "vdda")
    jumps = {level: block_figures.read(folder / "jump" / f"jump_{level}", "time")
             for level in block_figures.JUMP_LEVELS}
    netlist = pathlib.Path(environment_values["SIGNOFF_NETLIST"]).read_text()

    figures = {}
    frequency = loop["frequency"]
    unit = block_figures.unit_capacitance(frequency, loop["real(v(unit))"] + 1j * loop["imag(v(unit))"],
                                          loop["real(v(usrc))"] + 1j * loop["imag(v(usrc))"])
    ladder = {name: float(passive[name][0]) for name in ("r1", "r2")}
    for name, value in ladder.items():
        if not 300 < value < 2e4:
            raise CharacterisationError(f"rcout's {name} reads {value} ohm")
    bswr = block_figures.switch_resistance(transient, "xr")
    bsw = block_figures.switch_resistance(transient, "xb")

    scalars = filter_model.nominal(float(environment_values["SIGNOFF_TEMP"]), unit)
    scalars["r1_ohm"] = ladder["r1"]
    scalars["r2_ohm"] = ladder["r2"]
    segments, deviations, miss = block_figures.jump_tables(jumps)
    tables = {"v2_jump.segments": segments}
    tables.update(zip(filter_model.JUMP_TABLES, deviations, strict=True))
    amplifiers = (
        ("ota1", "ota", "1", INT1_FEEDBACK, INT1_SUMMING, max(bswr.values()), INT1_FEEDBACK),
        ("ota2", "ota2", "2", INT2_FEEDBACK, INT2_SUMMING, INT2_SWITCH_SCALE * max(bsw.values()),
         design.C_IN2),
    )
    for name, cell, index, feedback, summing, switch, switched in amplifiers:
        table, offset = block_figures.gain_table(sweep[f"v(out{index})"],
                                                 sweep[f"v(vcm)-v(inn{index})"])
        gain = -(loop[f"real(v(outa{index}))"] + 1j * loop[f"imag(v(outa{index}))"]) / \
            (loop[f"real(v(ina{index}))"] + 1j * loop[f"imag(v(ina{index}))"])
        gate = block_figures.gate_capacitance(netlist, cell) / design.UNIT
        beta = feedback / (feedback + summing + gate)
        closed, margin = block_figures.crossover(frequency, gain, beta)
        unity = block_figures.unity_gain_frequency(frequency, gain)
        fall, rise = block_figures.slew_rates(transient["time"], transient[f"v(outs{index})"],
                                              (100e-9, 300e-9), (402e-9, 650e-9))

        # The switches add their own time constant with the loop's series capacitance.
        series = switched * (summing + feedback - switched) / (summing + feedback) * unit
        tau = 1 / (2 * math.pi * closed) + switch * series

        scalars[f"{name}.offset_v"] = offset
        scalars[f"{name}.tau_s"] = tau
        scalars[f"{name}.slew_up_vps"] = rise
        scalars[f"{name}.slew_down_vps"] = fall
        tables[f"{name}.gain"] = table
        at_vcm = float(np.interp(design.VCM, table[:, 0], table[:, 1]))
        figures.update({
            f"{name}_gain_db": 20 * math.log10(at_vcm),
            f"{name}_offset_mv": offset * 1e3,
            f"{name}_ugf_mhz": unity / 1e6,
            f"{name}_pm_deg": margin,
            f"{name}_tau_ns": tau * 1e9,
            f"{name}_slew_up_v_per_us": rise / 1e6,
            f"{name}_slew_down_v_per_us": fall / 1e6,
        })
    jump_areas = np.array([table[:, 1] for table in deviations]).T @ np.diff(segments, axis=1)[:, 0]
    figures.update({
        "v2_jump_area_low_mv_ns": jump_areas[0] * 1e12,
        "v2_jump_area_mid_mv_ns": jump_areas[len(jump_areas) // 2] * 1e12,
        "v2_jump_area_high_mv_ns": jump_areas[-1] * 1e12,
        "v2_jump_level_miss_mv": miss * 1e3,
        "bswr_ron_ohm": max(bswr.values()),
        "bsw_ron_ohm": max(bsw.values()),
        "r1_kohm": ladder["r1"] / 1e3,
        "r2_kohm": ladder["r2"] / 1e3,
        "unit_cap_ff": unit * 1e15,
    })
    return scalars, tables, figures


# MODEL RUNS

def model_runs(folder, params):
    binary = filter_model.build(folder)
    clocks = SETTLE_CLOCKS + RECORD
    frame = folder / "range_frame.txt"
    frame.write_text("".join(f"{bit}\n" for bit in filter_model.frame_bits(
        filter_model.setting_at(RANGE_FRACTION))))
    product = filter_model.run(binary, params, folder / "product.txt", clocks)
    wide = filter_model.run(binary, params, folder / "range.txt", clocks, frame=frame)
    return product, wide


def main():
    started = time.time()
    cpu_start = os.times()
    try:
        values = environment()
        folder = pathlib.Path(values["SIGNOFF_DIR"])
        simulate_blocks(folder / "blocks", values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])
        scalars, tables, figures = parameters(folder / "blocks", values)
        params = folder / "model_params.txt"
        filter_model.write_params(params, scalars, tables)
        filter_model.read_params(params)

        product, wide = model_runs(folder, params)
        tone = filter_model.tone_figures(product["sample"][-RECORD:])
        held = product["hold"][-RECORD:] > 0
        held_tone = filter_model.tone_figures(product["held"][-RECORD:][held], design.FCLK / 4)
        ranged = filter_model.tone_figures(wide["sample"][-RECORD:])
    except (CharacterisationError, ModelError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {tone['sndr_db']:.3f}")
    print(f"thd_dbc = {tone['thd_dbc']:.3f}")
    print(f"slip_cycles = {abs(tone['slip_cycles']):.3e}")
    print(f"amp_vpp = {2 * tone['amplitude_v']:.6f}")
    print(f"held_sndr_db = {held_tone['sndr_db']:.3f}")
    print(f"held_thd_dbc = {held_tone['thd_dbc']:.3f}")
    print(f"thd_range_dbc = {ranged['thd_dbc']:.3f}")
    print(f"sndr_range_db = {ranged['sndr_db']:.3f}")
    print(f"slip_range_cycles = {abs(ranged['slip_cycles']):.3e}")
    print(f"range_flag = {int(wide['range'][-1])}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    cpu = os.times()
    used = (cpu.children_user + cpu.children_system + cpu.user + cpu.system
            - cpu_start.children_user - cpu_start.children_system - cpu_start.user - cpu_start.system)
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {used:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
