"""Parameter files, runs and tone figures of the real-number filter model."""
import math
import pathlib
import subprocess

import numpy as np

from duntone import block_figures, design, measure, resonator

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "resonator.sv"] + [
    ROOT / "model" / name for name in
    ("param_file.sv", "ota.sv", "dac.sv", "int1.sv", "int2.sv", "rcout.sv", "duntone_model.sv")]

# TIMING
CLOCK = 1 / design.FCLK
PHASE = 121e-9                # each phase less the non-overlap
P2_WIDTH = 122e-9             # from the start of P2 to its end, where the model reads V2
TRACK_EDGE = 63.5e-9          # converter track edges into P1, as in the tone bench

# WIRE AND ADC LOADS
C_ADC_AREA = 31.47 ** 2       # um2 of the converter's MIM, against 6.92 um squared a unit
MID_WIRE = 30e-15
OUT_WIRE = 20e-15
S1_WIRE = 60e-15
S2_WIRE = 35e-15

SCALARS = (
    "vcm", "vrefp", "vrefn", "temperature_k", "unit_cap_f", "noise_scale", "seed",
    "phase_s", "clock_s", "track_edge_s", "p2_width_s",
    "c_a_units", "c_dac_units", "c_fb_units", "c_d_units", "c_in2_units", "c_b_units",
    "int1.c_s_par_f", "int2.c_s_par_f", "r1_ohm", "c1_f", "r2_ohm", "c2_f", "c_adc_f",
    "ota1.offset_v", "ota1.tau_s", "ota1.slew_up_vps", "ota1.slew_down_vps",
    "ota2.offset_v", "ota2.tau_s", "ota2.slew_up_vps", "ota2.slew_down_vps",
)
JUMP_TABLES = tuple(f"v2_jump.{index}" for index in range(1, len(block_figures.JUMP_EDGES)))
TABLES = ("ota1.gain", "ota2.gain", "v2_jump.segments") + JUMP_TABLES


class ModelError(RuntimeError):
    """A parameter file, a model run or a record that no figure can come from."""


# PARAMETER FILES

def nominal(temperature_c=27.0, unit_cap=design.UNIT, noise=True, seed=1):
    """Parameters of the design's capacitors and timing, without amplifier figures."""
    return {
        "vcm": design.VCM, "vrefp": design.VREFP, "vrefn": design.VREFN,
        "temperature_k": temperature_c + 273.15, "unit_cap_f": unit_cap,
        "noise_scale": 1.0 if noise else 0.0, "seed": seed,
        "phase_s": PHASE, "clock_s": CLOCK, "track_edge_s": TRACK_EDGE, "p2_width_s": P2_WIDTH,
        "c_a_units": design.C_INT1, "c_dac_units": design.C_DAC, "c_fb_units": design.C_FB,
        "c_d_units": design.C_DAMP, "c_in2_units": design.C_IN2, "c_b_units": design.C_INT2,
        "int1.c_s_par_f": S1_WIRE, "int2.c_s_par_f": S2_WIRE,
        "r1_ohm": design.R_POLE1, "c1_f": design.C_POLE1 / design.UNIT * unit_cap + MID_WIRE,
        "r2_ohm": design.R_POLE2, "c2_f": design.C_POLE2 / design.UNIT * unit_cap + OUT_WIRE,
        "c_adc_f": unit_cap * C_ADC_AREA / 6.92 ** 2,
    }


def ideal_amplifier(name, gain=1e12):
    """A flat gain, no offset, instant settling and no slew limit."""
    return {f"{name}.offset_v": 0.0, f"{name}.tau_s": 0.0,
            f"{name}.slew_up_vps": 1e18, f"{name}.slew_down_vps": 1e18}, \
        {f"{name}.gain": [(0.0, gain), (1.8, gain)]}


def no_jump(low=0.0, high=1.8):
    """V2 that stays at its level through every P2."""
    edges = np.asarray(block_figures.JUMP_EDGES, dtype=float) * 1e-9
    tables = {"v2_jump.segments": np.column_stack((edges[:-1], edges[1:]))}
    tables.update({name: [(low, 0.0), (high, 0.0)] for name in JUMP_TABLES})
    return tables


def write_params(path, scalars, tables, scalar_names=SCALARS, table_names=TABLES):
    missing = [name for name in scalar_names if name not in scalars]
    missing += [name for name in table_names if name not in tables]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = []
    for name in scalar_names:
        value = float(scalars[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        lines.append(f"{name} {value:.12e}")
    for name in table_names:
        rows = np.asarray(tables[name], dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
            raise ModelError(f"table {name} must hold two or more finite rows of two numbers")
        lines += [f"{name} {level:.9e} {gain:.9e}" for level, gain in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, scalar_names=SCALARS, table_names=TABLES):
    """Scalars and tables of a parameter file, checked as the model checks them."""
    scalars = {}
    tables = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        if len(values) == 1 and words[0] in scalar_names and words[0] not in scalars:
            scalars[words[0]] = values[0]
        elif len(values) == 2 and words[0] in table_names:
            tables.setdefault(words[0], []).append(tuple(values))
        else:
            raise ModelError(f"{path} line {number} is unknown or repeated: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number} is not finite")
    missing = [name for name in scalar_names if name not in scalars]
    missing += [name for name in table_names if len(tables.get(name, [])) < 2]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return scalars, tables


# RUNS

def build(folder):
    binary = pathlib.Path(folder) / "duntone_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def run(binary, params, record, clocks, frame=None, bits=None, timeout=1800):
    """Run the model and return its record as columns."""
    arguments = ["vvp", "-n", str(binary), f"+params={params}", f"+record={record}",
                 f"+clocks={clocks}"]
    if frame is not None:
        arguments.append(f"+frame={frame}")
    if bits is not None:
        arguments.append(f"+bits={bits}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or f"clocks = {clocks}" not in result.stdout or "error" in result.stdout:
        raise ModelError("the model run failed:\n" + result.stdout + result.stderr)
    return read_record(record, clocks)


RECORD_COLUMNS = ("v1", "v2", "sample", "hold", "held", "bit", "range")


def read_record(path, clocks):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model record {path}: {error}") from None
    if rows.shape != (clocks, len(RECORD_COLUMNS)):
        raise ModelError(f"{path} has shape {rows.shape}, expected ({clocks}, {len(RECORD_COLUMNS)})")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path} holds values that are not finite")
    return {name: rows[:, index] for index, name in enumerate(RECORD_COLUMNS)}


def frame_bits(setting):
    return list(setting.frame())


# TONE FIGURES

def slip_cycles(samples, rate, frequency):
    """Cycles by which the fitted tone drifts from the nominal one over the record."""
    fitted, _, _, _ = measure.fit_sine_frequency(samples, rate)
    return (fitted - frequency) * len(samples) / rate


def tone_figures(samples, rate=design.FCLK, frequency=design.F0, band=100e3, slip_limit=1e-3):
    """SNDR over 0 to band, THD of harmonics 2 to 5 and slip of a coherent record.

    A record whose tone slips by more than slip_limit cycles is refused, since its spectrum
    would leak and read low.
    """
    record = np.asarray(samples, dtype=float)
    slip = slip_cycles(record, rate, frequency)
    if not abs(slip) <= slip_limit:
        raise ModelError(f"the tone slips {slip:.3e} cycles over the record, more than {slip_limit}")
    amplitude, _, _ = measure.fit_sine(record, frequency, rate)
    return {
        "sndr_db": measure.sndr(record, rate, frequency, band),
        "thd_dbc": measure.thd(record, rate, frequency),
        "slip_cycles": slip,
        "amplitude_v": amplitude,
    }


def setting_at(fraction):
    """Register words of the product tone at a fraction of full scale.

    The words skip configure()'s swing check, because the model bench runs tones beyond it on
    purpose to exercise the range flag.
    """
    return resonator.tone_words(resonator.FCLK, resonator.F0, fraction)
