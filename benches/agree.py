#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import tone  # noqa: E402
from duntone import agree, design, filter_model  # noqa: E402
from duntone.block_figures import CharacterisationError  # noqa: E402
from duntone.filter_model import ModelError  # noqa: E402
from duntone.records import MeasurementError  # noqa: E402

TONE_DECK = ROOT / "benches" / "tone.sp"
# Signoff stops the bench at its own limit. This one only names the run that hung.
CHAIN_MINUTES = 45
STOP = tone.RESET + tone.BITS * tone.CLOCK

# WINDOWS, IN CLOCKS AFTER RESET
AMPLITUDE_WINDOW = (400, 800)
THD_WINDOW = (tone.BITS - 1600, tone.BITS)


# TRANSISTOR CHAIN

def flat_deck(path, root=ROOT, parents=()):
    """The deck's lines with the project's .include files read in and $ROOT written out."""
    if path in parents:
        raise CharacterisationError(f"{path} includes itself")
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text()).splitlines()
    kept = []
    for line in lines:
        if re.match(r"(?i)\s*\.lib\b", line):
            raise CharacterisationError(f"{path}: '{line}': the header brings the kit's models")
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            kept.append(line)
            continue
        beside = path.parent / match[1]
        included = beside if beside.exists() else root / match[1]
        if not included.exists():
            raise CharacterisationError(f"{path}: no file {match[1]}")
        kept += flat_deck(included, root, (*parents, path))
    return kept


def subcircuits(lines):
    return {words[1].lower() for words in map(str.split, lines)
            if len(words) > 1 and words[0].lower() == ".subckt"}


def chain_deck(folder, netlist):
    """tone.sp as one file, so that the run takes the netlist's cells and no copy of its own."""
    lines = flat_deck(TONE_DECK)
    doubled = subcircuits(lines) & subcircuits(pathlib.Path(netlist).read_text().splitlines())
    if doubled:
        raise CharacterisationError(f"tone.sp defines {', '.join(sorted(doubled))}, which the netlist holds")
    path = folder / "tone_flat.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_tone(folder, values, vdd):
    model.simulate(chain_deck(folder, values["SIGNOFF_NETLIST"]), folder / "chain",
                   values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], CHAIN_MINUTES)
    data = agree.read_chain(folder / "chain" / "tone.txt", STOP)
    held = [agree.chain_held(data, vdd, tone.RESET, tone.SAMPLE_DELAY, tone.CLOCK, *window)
            for window in (AMPLITUDE_WINDOW, THD_WINDOW)]
    return held, agree.chain_v2(data, vdd, tone.RESET, tone.V2_LEAD, tone.CLOCK, *THD_WINDOW)


# FILTER MODEL
# The record starts at the clock in which reset is released, as the chain's run does. The
# model's converter holds two clocks earlier in the bitstream than the chain's, because its own
# fclk/4 grid counts from time zero and its logic loads the setting in the first clock. Its held
# samples are fitted as they are, since a two-clock shift leaves a fitted amplitude unchanged and
# the samples carry the converter's load on OUT.

def model_tone(folder, values):
    model.simulate_blocks(folder / "blocks", values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])
    scalars, tables, _ = model.parameters(folder / "blocks", values)

    # The chain's transient carries no noise, so the model runs without it too.
    scalars["noise_scale"] = 0.0
    params = folder / "agree_params.txt"
    filter_model.write_params(params, scalars, tables)
    filter_model.read_params(params)

    binary = filter_model.build(folder)
    record = filter_model.run(binary, params, folder / "model_tone.txt", tone.BITS)
    held = [agree.model_held(record, tone.BITS, *window) for window in (AMPLITUDE_WINDOW, THD_WINDOW)]
    return held, agree.model_v2(record, tone.BITS, *THD_WINDOW)


def figures(side):
    """Amplitude fit and harmonics of one side's held samples in the two windows, and the
    harmonics of its V2 at the clock rate."""
    (amplitude_held, thd_held), v2 = side
    amplitude = agree.fit_held(amplitude_held, design.F0, tone.SAMPLE_RATE,
                               agree.minimum_held(*AMPLITUDE_WINDOW))
    harmonics = agree.held_harmonics(thd_held, design.F0, tone.SAMPLE_RATE,
                                     agree.minimum_held(*THD_WINDOW))
    v2_harmonics = agree.held_harmonics(v2, design.F0, design.FCLK, THD_WINDOW[1] - THD_WINDOW[0])
    return amplitude, harmonics, v2_harmonics


def main():
    started = time.time()
    try:
        values = model.environment()
        folder = pathlib.Path(values["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])

        if THD_WINDOW[0] < AMPLITUDE_WINDOW[0]:
            raise ValueError(f"the tone runs {tone.BITS} clocks, too few for a THD window of 1600 "
                             f"clocks after the first {AMPLITUDE_WINDOW[0]}")

        (model_amplitude, _, model_offset), model_harmonics, model_v2 = figures(model_tone(folder, values))
        model_seconds = time.time() - started

        (chain_amplitude, _, chain_offset), chain_harmonics, chain_v2 = figures(chain_tone(folder, values, vdd))
        chain_seconds = time.time() - started - model_seconds

        difference = agree.difference_pct(model_amplitude, chain_amplitude)
        thd_difference = agree.thd_difference_db(model_harmonics.thd_dbc, chain_harmonics.thd_dbc)
    except (CharacterisationError, ModelError, MeasurementError, ValueError, KeyError, OSError,
            subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"amp_diff_pct = {difference:.4f}")
    print(f"chain_amp_vpp = {2 * chain_amplitude:.6f}")
    print(f"model_amp_vpp = {2 * model_amplitude:.6f}")
    print(f"thd_diff_db = {thd_difference:.3f}")
    print(f"chain_thd_dbc = {chain_harmonics.thd_dbc:.3f}")
    print(f"model_thd_dbc = {model_harmonics.thd_dbc:.3f}")
    for order in (2, 3, 4, 5):
        print(f"chain_hd{order}_dbc = {chain_harmonics.hd_dbc(order):.3f}")
        print(f"model_hd{order}_dbc = {model_harmonics.hd_dbc(order):.3f}")
    print(f"chain_v2_thd_dbc = {chain_v2.thd_dbc:.3f}")
    print(f"model_v2_thd_dbc = {model_v2.thd_dbc:.3f}")
    print(f"chain_v2_hd2_dbc = {chain_v2.hd_dbc(2):.3f}")
    print(f"model_v2_hd2_dbc = {model_v2.hd_dbc(2):.3f}")
    print(f"chain_sinad_db = {chain_harmonics.sinad_db:.3f}")
    print(f"model_sinad_db = {model_harmonics.sinad_db:.3f}")
    print(f"chain_offset_mv = {(chain_offset - design.VCM) * 1e3:.3f}")
    print(f"model_offset_mv = {(model_offset - design.VCM) * 1e3:.3f}")
    print(f"chain_wall_s = {chain_seconds:.1f}")
    print(f"model_wall_s = {model_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
