#!/usr/bin/env python3
"""Model bench: VCO points on transistors, the model's fit and the band search around the model."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402
from supply_bench import BenchError, expand  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = "bench/model_points.sp"
ILFD_DECK = "bench/ilfd_points.sp"
LOCK_EDGES = "model/lock_edges.md"
SEARCH_BENCH = "bench/model_search.sv"
MODEL_SOURCES = ("model/ocalock_model.sv", "model/ocalock_analog.sv", "rtl/ocalock_ctrl.sv")

TUNES = ("low", "held", "high")          # vctl 0.2 V, the held level, vdd - 0.2 V
CODES = tuple(range(16))
FIT_CODES = (0, 1, 2, 4, 8, 15)
INDUCTANCE_NH = 1.0                      # coil_1n
ILFD_INDUCTANCE_NH = 4.0                 # coil_4n
ILFD_CODES = (0, 8, 15)
ILFD_UNITS = 15                          # bank units of code 0, one for bit 0
EDGE_CODES = (0, 8, 15)
ENDS = ("low", "high")
TUNE_END_V = 0.2
CYCLES = 20
MIN_SETTLE_NS = 1.0
MIN_SWING_V = 0.1
MIN_RUN_NS = 1.0                         # shorter steady code levels are bit edges passing
TARGETS_MHZ = tuple(range(2400, 2484))
CURVE_STEP_V = 0.02

# RECORDED FIGURES
# No CI bench measures these, so they are typed in from the recorded runs of
# commit 24ed65c in the README: lock_ns from the wake rows (worst band at the
# corner). The supply and power-down currents are those of the supply and
# powerdown rows with the counter and search, from the clean-clone CI run of
# commit 7171aa4 and the mended supply bench after it. bias_ns is
# vco_startup (real bias) less core_startup (ideal bias current). The CML
# chain's free-running rate comes from the design failures note. Where a
# figure was recorded at one corner only, that figure stands for every corner.
RECORDED = {
    "tt": {
        "bias_ns": 1.81,            # 9.05 - 7.24
        "lock_ns": 24.8,            # enable_to_lock, typical
    },
    "slow": {
        "bias_ns": 4.17,            # 11.47 - 7.30
        "lock_ns": 33.9,            # enable_to_lock, worst (slow, band 0)
    },
    "fast": {
        "bias_ns": 0.38,            # 9.03 - 8.65
        "lock_ns": 33.9,            # not recorded alone; the worst of every corner stands in
    },
}
# Crossed corners, run outside CI, take the recorded figures and lock edges of
# the locked corner of their process.
STAND_IN = {"ff_hot_low": "fast", "ss_hot_low": "slow"}

RECORDED_ANY_CORNER = {
    "ilfd_q": 10.0,                 # coil_4n at its own frequency
    "cml_free_ghz": 0.88,           # typical only
    "idd_running_ma": 12.58,        # supply_current, typical only
    "idd_powerdown_ua": 0.315,      # powerdown_current, fast only
}

PARAMETER_ORDER = (
    "inductance_nh", "c0_ff", "cvar_low_ff", "cvar_held_ff", "cvar_high_ff",
    "vctl_low_v", "vctl_held_v", "vctl_high_v", "unit0_ff", "unit1_ff", "unit2_ff", "unit3_ff",
    "ilfd_inductance_nh", "ilfd_c0_ff", "ilfd_copy_low_ff", "ilfd_copy_held_ff", "ilfd_copy_high_ff",
    "ilfd_unit_ff", "ilfd_q", "injection_ratio", "bias_ns", "lock_ns", "cml_free_ghz",
    "idd_running_ma", "idd_powerdown_ua",
)

SEARCH_LINE = re.compile(r"^search\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([01])\s+([01])\s*$")
EDGE_ROW = re.compile(r"^\|\s*(\d+)\s*\|\s*(\w+)\s*\|\s*(low|high)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|$")


# TRANSISTOR POINTS
def read_record(path):
    return lockmeas.read_columns(path, ("vd", "vctl", "code"))


def steady_runs(time, code, min_run_s=MIN_RUN_NS * 1e-9):
    """(code, start, end) of each stretch where the drive sits on one whole code."""
    level = np.rint(code)
    steady = np.abs(code - level) < 0.02
    runs = []
    start = None
    for i in range(len(time)):
        if start is not None and (not steady[i] or level[i] != level[start]):
            runs.append((int(level[start]), time[start], time[i - 1]))
            start = None
        if start is None and steady[i]:
            start = i
    if start is not None:
        runs.append((int(level[start]), time[start], time[-1]))
    return [run for run in runs if run[2] - run[1] >= min_run_s]


def window_frequency(time, vd, start, end, cycles=CYCLES, min_settle_s=MIN_SETTLE_NS * 1e-9):
    """Frequency over the last whole cycles before end, and the window's first edge."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4 * cycles:
        raise lockmeas.MeasureError(f"too few samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    edges = lockmeas.window_edges(time, vd, start, end, MIN_SWING_V)
    if len(edges) < cycles + 1:
        raise lockmeas.MeasureError(f"fewer than {cycles} cycles between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    window = edges[-(cycles + 1):]
    if window[0] - start < min_settle_s:
        raise lockmeas.MeasureError(f"less than {MIN_SETTLE_NS} ns of settling before the window at "
                                    f"{start * 1e9:.3f} ns")
    return cycles / (window[-1] - window[0]), window[0], window[-1]


def measure_record(time, columns):
    """{code: (f_hz, vctl_v)} for each code that a record steps through."""
    runs = steady_runs(time, columns["code"])
    if not runs:
        raise lockmeas.MeasureError("no steady band code in the record")
    points = {}
    for code, start, end in runs:
        if code in points or not 0 <= code <= 15:
            raise lockmeas.MeasureError(f"code {code} stepped twice or out of range")
        f_hz, first, last = window_frequency(time, columns["vd"], start, end)
        inside = (time >= first) & (time <= last)
        points[code] = (f_hz, float(np.mean(columns["vctl"][inside])))
    return points


def merge_records(records, codes=CODES):
    """One tune's points from its records, which together must step through every code once."""
    points = {}
    for name, record in records:
        for code, value in record.items():
            if code in points:
                raise lockmeas.MeasureError(f"{name}: code {code} measured twice")
            points[code] = value
    missing = sorted(set(codes) - set(points))
    if missing:
        raise lockmeas.MeasureError(f"no point at codes {missing}")
    return points


# MODEL
def capacitance_ff(f_hz, inductance_nh=INDUCTANCE_NH):
    return 1.0 / ((2 * math.pi * f_hz) ** 2 * inductance_nh * 1e-9) * 1e15


def frequency_hz(capacitance, inductance_nh=INDUCTANCE_NH):
    return 1.0 / (2 * math.pi * math.sqrt(inductance_nh * 1e-9 * capacitance * 1e-15))


def bank_ff(parameters, code):
    return sum(parameters[f"unit{bit}_ff"] for bit in range(4) if not (code >> bit) & 1)


def through_levels(parameters, prefix, vctl, vdd):
    """Quadratic through the values PREFIX_low_ff, _held_ff and _high_ff at the
    three fitted levels, flat outside 0.2 .. vdd - 0.2."""
    levels = [parameters[f"vctl_{tune}_v"] for tune in TUNES]
    values = [parameters[f"{prefix}_{tune}_ff"] for tune in TUNES]
    x = min(max(vctl, max(levels[0], TUNE_END_V)), min(levels[2], vdd - TUNE_END_V))
    total = 0.0
    for i in range(3):
        term = values[i]
        for j in range(3):
            if j != i:
                term *= (x - levels[j]) / (levels[i] - levels[j])
        total += term
    return total


def varactor_ff(parameters, vctl, vdd):
    return through_levels(parameters, "cvar", vctl, vdd)


def model_hz(parameters, code, vctl, vdd):
    tank = parameters["c0_ff"] + bank_ff(parameters, code) + varactor_ff(parameters, vctl, vdd)
    if tank <= 0:
        raise BenchError(f"model tank capacitance {tank:.4g} fF at code {code}, vctl {vctl:.3f} V")
    return frequency_hz(tank, parameters["inductance_nh"])


def solve_tank(points, codes, bank_row, inductance_nh, tank):
    """Least squares of C = C0 + C(tune) + the bank's columns; the three tune
    columns come first. points maps (code, tune) to (f_hz, vctl_v)."""
    rows = []
    values = []
    for code in codes:
        for index, tune in enumerate(TUNES):
            if (code, tune) not in points:
                raise BenchError(f"no {tune} tune point of the {tank} at code {code}")
            rows.append([1.0 if column == index else 0.0 for column in range(3)] + bank_row(code))
            values.append(capacitance_ff(points[(code, tune)][0], inductance_nh))
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < len(rows[0]):
        raise BenchError(f"codes {codes} do not fix every capacitance of the {tank}")
    return solution


def fit(points, vdd, codes=FIT_CODES, inductance_nh=INDUCTANCE_NH):
    """The VCO's capacitances from the fit codes only."""
    solution = solve_tank(points, codes, lambda code: [0.0 if (code >> bit) & 1 else 1.0 for bit in range(4)],
                          inductance_nh, "VCO")
    base = solution[:3]
    units = solution[3:]
    if np.any(units <= 0):
        raise BenchError(f"fit gave a bank unit that is not positive: {units}")
    held_v = np.mean([points[(code, "held")][1] for code in codes])

    # The points fix only C0 + Cvar at each level, so C0 takes the varactor's
    # share at vdd - 0.2 V and Cvar counts from there.
    parameters = {
        "inductance_nh": inductance_nh,
        "c0_ff": float(base[2]),
        "cvar_low_ff": float(base[0] - base[2]),
        "cvar_held_ff": float(base[1] - base[2]),
        "cvar_high_ff": 0.0,
        "vctl_low_v": TUNE_END_V,
        "vctl_held_v": float(held_v),
        "vctl_high_v": vdd - TUNE_END_V,
    }
    if not TUNE_END_V < held_v < vdd - TUNE_END_V:
        raise BenchError(f"held level {held_v:.3f} V lies outside the fine-tune range")
    for bit in range(4):
        parameters[f"unit{bit}_ff"] = float(units[bit])
    return parameters


def tune_level(parameters, tune):
    return parameters[f"vctl_{tune}_v"]


def compare(parameters, points, vdd, equation=None):
    """Worst |model - transistor| / transistor over every point, in %, and where;
    the VCO's equation unless another is given."""
    equation = equation or model_hz
    worst = (-1.0, None)
    for (code, tune), (f_hz, _) in sorted(points.items()):
        error = abs(equation(parameters, code, tune_level(parameters, tune), vdd) - f_hz) / f_hz * 100
        if error > worst[0]:
            worst = (error, (code, tune))
    return worst


# DIVIDER
def copy_ff(parameters, vctl, vdd):
    """The ILFD's fine-tune copy, through its three fitted levels like the varactor."""
    return through_levels(parameters, "ilfd_copy", vctl, vdd)


def ilfd_hz(parameters, code, vctl, vdd):
    tank = (parameters["ilfd_c0_ff"] + parameters["ilfd_unit_ff"] * (ILFD_UNITS - code)
            + copy_ff(parameters, vctl, vdd))
    if tank <= 0:
        raise BenchError(f"ILFD tank capacitance {tank:.4g} fF at code {code}, vctl {vctl:.3f} V")
    return frequency_hz(tank, parameters["ilfd_inductance_nh"])


def lock_half_width(parameters):
    """Lock range each side of the ILFD's own frequency, as a fraction of it:
    (1/2Q)(2/pi)(Iinj/Iosc) for injection into the tail."""
    return parameters["injection_ratio"] * 2 / math.pi / (2 * parameters["ilfd_q"])


def divider_locked(parameters, code, vctl, vdd):
    """Half the VCO within the lock range of the ILFD's own frequency."""
    half_vco = model_hz(parameters, code, vctl, vdd) / 2
    ilfd = ilfd_hz(parameters, code, vctl, vdd)
    return abs(half_vco - ilfd) <= lock_half_width(parameters) * ilfd


def fit_ilfd(points, inductance_nh=ILFD_INDUCTANCE_NH, codes=ILFD_CODES):
    """The ILFD's capacitances, its bank binary on the code: C = C0 + Ccopy(tune)
    + (15 - code) units, Ccopy counted from vdd - 0.2 V as Cvar is."""
    solution = solve_tank(points, codes, lambda code: [float(ILFD_UNITS - code)], inductance_nh, "ILFD")
    if solution[3] <= 0:
        raise BenchError(f"ILFD fit gave a bank unit that is not positive: {solution[3]:.4g} fF")
    return {
        "ilfd_inductance_nh": inductance_nh,
        "ilfd_c0_ff": float(solution[2]),
        "ilfd_copy_low_ff": float(solution[0] - solution[2]),
        "ilfd_copy_held_ff": float(solution[1] - solution[2]),
        "ilfd_copy_high_ff": 0.0,
        "ilfd_unit_ff": float(solution[3]),
    }


def compare_ilfd(parameters, points, vdd):
    """Worst |model - transistor| / transistor of the ILFD points, in %, and where."""
    return compare(parameters, points, vdd, ilfd_hz)


def model_edges(parameters, code, vctl, vdd):
    """The model's lock edges as make lockedges measures them, in %: how far the
    ILFD's own frequency may fall (low) and the VCO's rise against it (high)
    before the divider lets go."""
    width = lock_half_width(parameters)
    half_vco = model_hz(parameters, code, vctl, vdd) / 2
    ilfd = ilfd_hz(parameters, code, vctl, vdd)
    low = (1 - half_vco / ((1 + width) * ilfd)) * 100
    high = (half_vco / (ilfd * (1 - width)) - 1) * 100
    return low, high


def end_level(end, vdd):
    return TUNE_END_V if end == "low" else vdd - TUNE_END_V


def read_lock_edges(path, corner):
    """{(code, end): (low_pct, high_pct)} of one corner from the make lockedges table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    edges = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|") or line.startswith("| Code") or line.startswith("|---"):
            continue
        match = EDGE_ROW.match(line)
        if not match:
            raise BenchError(f"{path}: row not understood: {line}")
        if match.group(2) != corner:
            continue
        if ">" in match.group(4) + match.group(5):
            raise BenchError(f"{path}: the edge at {corner}, code {match.group(1)}, {match.group(3)} end "
                             "is only a bound")
        try:
            values = (float(match.group(4)), float(match.group(5)))
        except ValueError:
            raise BenchError(f"{path}: row not numeric: {line}")
        key = (int(match.group(1)), match.group(3))
        if key in edges:
            raise BenchError(f"{path}: {corner}, code {key[0]}, {key[1]} end given twice")
        edges[key] = values
    missing = [(code, end) for code in EDGE_CODES for end in ENDS if (code, end) not in edges]
    if missing:
        raise BenchError(f"{path}: no lock edge at {corner} for {missing}")
    return edges


def edge_residual(parameters, recorded, vdd):
    return [model - measured
            for (code, end), values in recorded.items()
            for model, measured in zip(model_edges(parameters, code, end_level(end, vdd), vdd), values)]


def fit_injection(parameters, recorded, vdd, low=1e-3, high=3.0):
    """Iinj/Iosc that fits the recorded lock edges best in least squares, by a
    golden-section search between low and high."""
    def cost(ratio):
        return sum(r * r for r in edge_residual(dict(parameters, injection_ratio=ratio), recorded, vdd))

    golden = (math.sqrt(5) - 1) / 2
    bounds = (low, high)
    for _ in range(100):
        a = high - golden * (high - low)
        b = low + golden * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    ratio = (low + high) / 2
    if not 1.01 * bounds[0] < ratio < 0.99 * bounds[1]:
        raise BenchError(f"lock range fit ran to its bound (Iinj/Iosc {ratio:.4g})")
    return ratio


def coverage(parameters, vdd):
    """f_min, f_max and the overlap of each adjacent pair of codes, % of the smaller span."""
    low = [model_hz(parameters, code, TUNE_END_V, vdd) for code in CODES]
    high = [model_hz(parameters, code, vdd - TUNE_END_V, vdd) for code in CODES]
    overlaps = []
    for code in CODES[:-1]:
        span = min(high[code] - low[code], high[code + 1] - low[code + 1])
        if span <= 0:
            raise BenchError(f"fine tune spans nothing at code {code} or {code + 1}")
        overlaps.append((high[code] - low[code + 1]) / span * 100)
    return low, high, overlaps


def tuning_curves(parameters, vdd, step=CURVE_STEP_V):
    count = int(round((vdd - 2 * TUNE_END_V) / step))
    levels = np.linspace(TUNE_END_V, vdd - TUNE_END_V, count + 1)
    return levels, [[model_hz(parameters, code, v, vdd) for code in CODES] for v in levels]


def source_revision():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True)
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with local changes" if changes.stdout.strip() else "")


def write_parameters(path, parameters, corner, vdd, temp, revision="an unknown commit", edges_source=None):
    lines = [f"# Generated by scripts/model_bench.py: the model bench's fit at corner {corner} "
             f"({vdd:g} V, {temp:g} C), {revision}."]
    if edges_source:
        lines.append(f"# injection_ratio is fitted to the lock edges of {edges_source}.")
    for name in PARAMETER_ORDER:
        lines.append(f"{name} {parameters[name]:.6g}")
    path.write_text("\n".join(lines) + "\n")


def write_curves(path, parameters, vdd):
    levels, rows = tuning_curves(parameters, vdd)
    lines = ["vctl_v," + ",".join(f"code{code}_ghz" for code in CODES)]
    for level, row in zip(levels, rows):
        lines.append(f"{level:.4f}," + ",".join(f"{f * 1e-9:.6f}" for f in row))
    path.write_text("\n".join(lines) + "\n")


# BAND SEARCH
def parse_search(text, targets=TARGETS_MHZ):
    """{lo_mhz: (band, search_us, f_low_ghz, f_high_ghz, locked_low, locked_high)} from the driver's lines."""
    results = {}
    for line in text.splitlines():
        match = SEARCH_LINE.match(line.strip())
        if match:
            target, band = int(match.group(1)), int(match.group(2))
            try:
                numbers = tuple(float(match.group(i)) for i in (3, 4, 5))
            except ValueError:
                raise BenchError(f"search line not numeric: {line.strip()}")
            results[target] = (band,) + numbers + (match.group(6) == "1", match.group(7) == "1")
        elif line.startswith("search"):
            raise BenchError(f"search line not understood: {line.strip()}")
    missing = [target for target in targets if target not in results]
    if missing:
        raise BenchError(f"the search gave no result for {len(missing)} targets, first {missing[0]} MHz")
    return results


def search_figures(results):
    """Worst search time in us, and the worst margin of the target from the nearer edge
    of the chosen band's fine-tune span (LO = f_VCO/2), % of that span, with the targets."""
    slowest = max(results, key=lambda target: results[target][1])
    margins = {}
    for target, (_, _, f_low, f_high, _, _) in results.items():
        low_mhz, high_mhz = f_low * 500, f_high * 500
        span = high_mhz - low_mhz
        if span <= 0:
            raise BenchError(f"chosen band spans nothing at {target} MHz")
        margins[target] = min(target - low_mhz, high_mhz - target) / span * 100
    tightest = min(margins, key=margins.get)
    return results[slowest][1], slowest, margins[tightest], tightest


def run_search(folder, params_path, vdd, targets=TARGETS_MHZ):
    binary = folder / "model_search.vvp"
    sources = [str(ROOT / SEARCH_BENCH)] + [str(ROOT / source) for source in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+ocalock_params={params_path}", f"+vdd={vdd}",
                             f"+first_mhz={targets[0]}", f"+last_mhz={targets[-1]}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "model_search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the search in Icarus failed; see model_search.log")
    return parse_search(result.stdout, targets)


# TRANSISTOR RUN
def simulate(environment, folder, deck, records, parameters=()):
    """Runs a points deck with the corner's header and cells in folder."""
    lines = expand(ROOT / deck, environment)
    body = [lines[0], f".include {environment['SIGNOFF_HEADER']}",
            f".include {environment['SIGNOFF_NETLIST']}"] + list(parameters) + lines[1:]
    name = Path(deck).stem
    deck_path = folder / f"{name}.sp"
    deck_path.write_text("\n".join(body) + "\n")
    for stale in folder.glob(records):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed (exit {result.returncode}); see {name}.log")


def run_points(environment, folder):
    simulate(environment, folder, DECK, "points_*.txt")
    points = {}
    for index, tune in enumerate(TUNES):
        records = []
        for path in sorted(folder.glob(f"points_{index}_*.txt")):
            time, columns = read_record(path)
            records.append((path.name, measure_record(time, columns)))
        for code, value in merge_records(records).items():
            points[(code, tune)] = value
    return points


def run_ilfd_points(environment, folder, held_v):
    simulate(environment, folder, ILFD_DECK, "ilfd_*_*.txt", [f".param held_level={held_v:.6f}"])
    points = {}
    for index, tune in enumerate(TUNES):
        for code in ILFD_CODES:
            path = folder / f"ilfd_{index}_{code}.txt"
            time, columns = read_record(path)
            record = measure_record(time, columns)
            if list(record) != [code]:
                raise lockmeas.MeasureError(f"{path.name}: codes {sorted(record)} where {code} was set")
            points[(code, tune)] = record[code]
    return points


def edges_source(path=ROOT / LOCK_EDGES):
    """The run that made the recorded lock edges, from the table's first line."""
    first = Path(path).read_text().splitlines()[0] if Path(path).is_file() else ""
    match = re.match(r"^Generated by scripts/lockedges\.py .*?on (commit \w+( with local changes)?)", first)
    if not match:
        raise BenchError(f"{path} does not name the run that made it")
    return f"make lockedges on {match.group(1)}"


def main():
    environment = dict(os.environ)
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT") if not environment.get(key)]
    if missing:
        print(f"model_bench: not set: {' '.join(missing)}", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
        recorded_corner = STAND_IN.get(corner, corner)
        if recorded_corner not in RECORDED:
            raise BenchError(f"no recorded lock time or lock edges for corner {corner}")
        recorded_edges = read_lock_edges(ROOT / LOCK_EDGES, recorded_corner)
        source = edges_source()
        points = run_points(environment, folder)

        # FIT AND AGREEMENT
        parameters = fit(points, vdd)
        parameters.update(RECORDED[recorded_corner])
        parameters.update(RECORDED_ANY_CORNER)
        error, where = compare(parameters, points, vdd)
        low, high, overlaps = coverage(parameters, vdd)

        # DIVIDER
        ilfd_points = run_ilfd_points(environment, folder, parameters["vctl_held_v"])
        parameters.update(fit_ilfd(ilfd_points))
        ilfd_error, ilfd_where = compare_ilfd(parameters, ilfd_points, vdd)
        parameters["injection_ratio"] = fit_injection(parameters, recorded_edges, vdd)
        width = lock_half_width(parameters)
        edges = {key: model_edges(parameters, key[0], end_level(key[1], vdd), vdd) for key in recorded_edges}
        edge_error = max(abs(model - measured) for key in recorded_edges
                         for model, measured in zip(edges[key], recorded_edges[key]))

        params_path = folder / f"params_{corner}.txt"
        write_parameters(params_path, parameters, corner, vdd, temp, source_revision(), source)
        write_curves(folder / f"tuning_{corner}.csv", parameters, vdd)

        # SEARCH
        results = run_search(folder, params_path, vdd)
        for target, (band, _, f_low, f_high, locked_low, locked_high) in sorted(results.items()):
            expected = (model_hz(parameters, band, TUNE_END_V, vdd), model_hz(parameters, band, vdd - TUNE_END_V, vdd))
            if abs(f_low * 1e9 / expected[0] - 1) > 1e-6 or abs(f_high * 1e9 / expected[1] - 1) > 1e-6:
                raise BenchError(f"the model in Icarus and the fit disagree at band {band}")
            for end, locked in zip(ENDS, (locked_low, locked_high)):
                if locked != divider_locked(parameters, band, end_level(end, vdd), vdd):
                    raise BenchError(f"the model in Icarus and the fit disagree on lock at band {band}, {end} end")
                if not locked:
                    raise BenchError(f"the divider is not locked at the {end} end of band {band}, "
                                     f"chosen for {target} MHz")
        search_us, slowest, margin, tightest = search_figures(results)
    except (BenchError, lockmeas.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for (code, tune), (f_hz, vctl) in sorted(points.items()):
        print(f"note: transistors, code {code}, vctl {vctl:.4f} V: {f_hz * 1e-9:.5f} GHz")
    for code in CODES:
        overlap = f", overlap with code {code + 1} {overlaps[code]:.1f}%" if code < 15 else ""
        print(f"note: model, code {code}: {low[code] * 1e-9:.4f} to {high[code] * 1e-9:.4f} GHz{overlap}")
    print(f"note: worst agreement at code {where[0]}, {where[1]} tune; held level {parameters['vctl_held_v']:.4f} V")
    for (code, tune), (f_hz, vctl) in sorted(ilfd_points.items()):
        model = ilfd_hz(parameters, code, tune_level(parameters, tune), vdd)
        print(f"note: ILFD free-running, code {code}, vctl {vctl:.4f} V: transistors {f_hz * 1e-9:.5f} GHz, "
              f"model {model * 1e-9:.5f} GHz")
    print(f"note: ILFD worst agreement at code {ilfd_where[0]}, {ilfd_where[1]} tune")
    print(f"note: Iinj/Iosc {parameters['injection_ratio']:.4f}, lock range +-{width * 100:.3f}% "
          f"(Q {parameters['ilfd_q']:g}), fitted to the {recorded_corner} edges of {source}")
    print("note: lock edges in % of f_VCO/2, model against recorded")
    print("note: | Code | End | ILFD low by, model | recorded | ILFD high by, model | recorded |")
    for code, end in sorted(recorded_edges):
        model, measured = edges[(code, end)], recorded_edges[(code, end)]
        print(f"note: | {code} | {end} | {model[0]:.2f} | {measured[0]:.2f} | {model[1]:.2f} | {measured[1]:.2f} |")
    print(f"note: slowest search at {slowest} MHz, tightest margin at {tightest} MHz "
          f"(band {results[tightest][0]})")
    print(f"freq_error_pct = {error:.6g}")
    print(f"ilfd_error_pct = {ilfd_error:.6g}")
    print(f"lock_edge_error_pct = {edge_error:.6g}")
    print(f"injection_ratio = {parameters['injection_ratio']:.6g}")
    print(f"f_min_ghz = {low[0] * 1e-9:.6g}")
    print(f"f_max_ghz = {high[15] * 1e-9:.6g}")
    print(f"overlap_min_pct = {min(overlaps):.6g}")
    print(f"search_us = {search_us:.6g}")
    print(f"edge_margin_pct = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
