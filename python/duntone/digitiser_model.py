"""The digitiser in the real-number model: ladder and comparator parameters, runs and figures."""
import math
import pathlib
import subprocess

import numpy as np

from duntone import design, digitise, filter_model, patterns
from duntone.filter_model import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / name for name in ("param_file.sv", "dcgen.sv", "cmp.sv", "digitiser.sv")]

# TIMING
STROBE_DELAY = 3.5e-9         # STROBE after the converter's sample, as in the comparator bench
BIT_EDGE = 150e-9             # CKL's rising edge into the clock, as in the filter model

SCALARS = (
    "vcm", "vrefp", "vrefn", "noise_scale", "seed", "clock_s", "strobe_s", "bit_edge_s",
    "dcgen.tau1_s", "dcgen.tau2_s", "dcgen.tau21_s", "dcgen.edge_step_v",
    "cmp.ain_gain", "cmp.hysteresis_v", "cmp.noise_v",
)
TABLES = ("cmp.trip",)


# LADDER

def ladder_constants(frequency, vdc, mid, source):
    """R1 C1, R2 C2 and R2 C1 of the two-stage ladder, from its response to a source at SW.

    source / vdc = 1 + (R1 C1 + R1 C2 + R2 C2) s + R1 C1 R2 C2 s^2 and mid / vdc = 1 + R2 C2 s,
    each fitted by least squares relative to the response at every frequency. Returns the three
    time constants and the largest misfit of source / vdc, as a fraction.
    """
    frequency = np.asarray(frequency, dtype=float)
    vdc = np.asarray(vdc, dtype=complex)
    mid = np.asarray(mid, dtype=complex)
    source = np.asarray(source, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 \
            or any(values.shape != frequency.shape for values in (vdc, mid, source)):
        raise ModelError("the ladder's response is missing or too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vdc)) and np.all(np.isfinite(mid))
            and np.all(np.isfinite(source))) or np.any(vdc == 0) or np.any(mid == 0):
        raise ModelError("the ladder's response holds values that are not finite or zero")
    s = 2j * math.pi * frequency

    def fit(ratio, columns):
        matrix = np.column_stack([column / ratio for column in columns])
        target = (ratio - 1) / ratio
        solution, _, _, _ = np.linalg.lstsq(np.vstack((matrix.real, matrix.imag)),
                                            np.concatenate((target.real, target.imag)), rcond=None)
        return solution

    a1, a2 = fit(source / vdc, (s, s * s))
    (tau2,) = fit(mid / vdc, (s,))
    if not (a1 > 0 and a2 > 0 and tau2 > 0):
        raise ModelError("the ladder's response fits no two passive stages")
    tau1 = a2 / tau2
    tau12 = a1 - tau1 - tau2
    if not tau12 > 0:
        raise ModelError("the ladder's response fits no two passive stages")
    fitted = 1 + a1 * s + a2 * s * s
    misfit = float(np.max(np.abs(fitted / (source / vdc) - 1)))
    return {"tau1": tau1, "tau2": tau2, "tau21": tau1 * tau2 / tau12}, misfit


def ladder_matrix(tau1, tau2, tau21):
    return np.array([[-(1 / tau1 + 1 / tau21), 1 / tau21], [1 / tau2, -1 / tau2]])


def ladder_modes(tau1, tau2, tau21):
    """Slow and fast time constants of the ladder."""
    rates = np.linalg.eigvals(ladder_matrix(tau1, tau2, tau21)).real
    return -1 / rates.max(), -1 / rates.min()


class Ladder:
    """The ladder of model/dcgen.sv in Python, for its tests: MID and VDC driven from SW."""

    def __init__(self, tau1, tau2, tau21, start=0.0, edge_step=0.0):
        self.matrix = ladder_matrix(tau1, tau2, tau21)
        self.rates, self.vectors = np.linalg.eig(self.matrix)
        self.state = np.array([start, start], dtype=float)
        self.sw = start
        self.edge_step = edge_step

    def advance(self, time):
        """MID and VDC after time with SW held."""
        flow = (self.vectors @ np.diag(np.exp(self.rates * time)) @ np.linalg.inv(self.vectors)).real
        self.state = self.sw + flow @ (self.state - self.sw)
        return self.state

    def drive(self, level):
        if level != self.sw:
            self.state = self.state + np.array([self.edge_step, 0.0])
        self.sw = level


# LEVEL ERROR FROM THE EDGES

def edges(bits):
    """Edges of a pattern around its ring, two for each run of ones."""
    return 2 * patterns.runs(bits)


def edge_step(level_errors, tau1, clock=1 / design.FCLK):
    """MID's jump at each edge of SW that best gives the level errors of the patterns.

    Each jump leaves tau1 times itself in MID's mean for each clock it is spread over, so a
    pattern's level moves by the jump times tau1 times its edges a second. Returns the jump and
    the largest misfit among the levels, both in volts.
    """
    if len(level_errors) < 1:
        raise ModelError("the edge charge needs one level error or more")
    rates = []
    errors = []
    for level, error in level_errors.items():
        if not math.isfinite(error):
            raise ModelError(f"the level error at k = {level} is not finite")
        rates.append(tau1 * edges(patterns.pattern(level)) / (patterns.MEMORY_BITS * clock))
        errors.append(error)
    rates = np.array(rates)
    errors = np.array(errors)
    if not np.any(rates > 0):
        raise ModelError("none of the patterns has an edge")
    step = float(rates @ errors / (rates @ rates))
    return step, float(np.max(np.abs(errors - step * rates)))


# PARAMETERS AND RUNS

def timing():
    return {"clock_s": 1 / design.FCLK, "strobe_s": filter_model.TRACK_EDGE + STROBE_DELAY,
            "bit_edge_s": BIT_EDGE}


def write_params(path, scalars, tables):
    filter_model.write_params(path, scalars, tables, SCALARS, TABLES)


def build(folder, passes=1):
    """The digitiser with passes dcgen and cmp pairs, each run from its own parameter file."""
    binary = pathlib.Path(folder) / "digitiser_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-Pdigitiser_model.PASSES={passes}", "-o", str(binary)]
                            + [str(s) for s in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def run(binary, params, folder, ain, level_set, waits, window=digitise.WINDOW,
        start=patterns.RESET_PATTERN, timeout=1800):
    """The digitiser over the level set, once for each parameter file in params.

    Returns, for each file, the decisions as levels x samples and the VDC summary.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if len(level_set) != len(waits) or not level_set:
        raise ModelError("each level needs its wait")
    record = np.asarray(ain, dtype=float)
    if record.ndim != 1 or record.size < window or not np.all(np.isfinite(record)):
        raise ModelError(f"AIN must be a row of {window} or more finite samples")
    (folder / "ain.txt").write_text("".join(f"{value:.12e}\n" for value in record))
    (folder / "levels.txt").write_text("".join(f"{k} {wait}\n" for k, wait in zip(level_set, waits)))
    rows = [list(start)] + [patterns.pattern(k) for k in level_set]
    (folder / "patterns.txt").write_text("".join("".join(str(bit) for bit in row) + "\n" for row in rows))
    for name in ("decisions.txt", "summary.txt"):
        (folder / name).unlink(missing_ok=True)

    arguments = ["vvp", "-n", str(binary)]
    arguments += [f"+params{index}={path}" for index, path in enumerate(params)]
    arguments += [f"+ain={folder / 'ain.txt'}", f"+levels={folder / 'levels.txt'}",
                  f"+patterns={folder / 'patterns.txt'}", f"+decisions={folder / 'decisions.txt'}",
                  f"+summary={folder / 'summary.txt'}", f"+window={window}"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or f"levels = {len(level_set)}" not in result.stdout \
            or "error" in result.stdout:
        raise ModelError("the digitiser run failed:\n" + result.stdout + result.stderr)
    decisions = read_decisions(folder / "decisions.txt", len(params), level_set, window)
    summaries = read_summary(folder / "summary.txt", len(params), level_set)
    return list(zip(decisions, summaries))


def read_decisions(path, passes, level_set, window):
    """Decisions of each pass as levels x samples, each row checked against its pass and level."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) != passes * len(level_set):
        raise ModelError(f"{path} holds {len(lines)} rows, not {passes * len(level_set)}")
    tables = np.zeros((passes, len(level_set), window), dtype=int)
    for row, line in enumerate(lines):
        pass_index, level_index = row % passes, row // passes
        words = line.split()
        if len(words) != 3 or words[0] != str(pass_index) or words[1] != str(level_set[level_index]) \
                or len(words[2]) != window or set(words[2]) - {"0", "1"}:
            raise ModelError(f"{path} line {row + 1} is not {window} decisions of pass {pass_index} "
                             f"at level {level_set[level_index]}")
        tables[pass_index, level_index] = [int(bit) for bit in words[2]]
    return list(tables)


def read_summary(path, passes, level_set):
    """For each pass, the wait in clocks and VDC's mean, lowest and highest at the window's
    strobes, a row a level."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    expected_pass = np.tile(np.arange(passes), len(level_set))
    expected_level = np.repeat(np.asarray(level_set, dtype=float), passes)
    if rows.shape != (passes * len(level_set), 6) or not np.all(np.isfinite(rows)) \
            or not np.array_equal(rows[:, 0], expected_pass) \
            or not np.array_equal(rows[:, 1], expected_level):
        raise ModelError(f"{path} does not hold six figures at each pass and level of the set")
    return [{"wait": rows[index::passes, 2].astype(int), "mean": rows[index::passes, 3],
             "low": rows[index::passes, 4], "high": rows[index::passes, 5]} for index in range(passes)]


# FIGURES

def figures(decisions, level_set, ain, vrefp, vrefn, vcm):
    """The digitised window against the model's own AIN over the same samples, fitted alike."""
    edges_v = [digitise.threshold(k, vrefp, vrefn, vcm) for k in level_set]
    window = np.asarray(ain, dtype=float)
    table = np.asarray(decisions)
    if table.ndim != 2 or window.ndim != 1 or table.shape[1] != window.size:
        raise digitise.DigitiseError("the decisions and AIN do not cover the same window")
    found = digitise.tone(digitise.values(digitise.counts(table), edges_v))
    reference = digitise.tone(window)
    return {
        "amp_err_pct": digitise.amplitude_error_pct(found.amplitude_v, reference.amplitude_v),
        "thd_dbc": found.thd_dbc,
        "ref_thd_dbc": reference.thd_dbc,
        "thd_diff_db": abs(found.thd_dbc - reference.thd_dbc),
        "hd2_dbc": found.harmonics_dbc[2],
        "hd3_dbc": found.harmonics_dbc[3],
        "sinad_db": found.sinad_db,
        "offset_mv": (found.offset_v - reference.offset_v) * 1e3,
        "amp_vpp": 2 * found.amplitude_v,
        "ref_amp_vpp": 2 * reference.amplitude_v,
    }
