#!/usr/bin/env python3
"""Lock edges of the divider past the fine-tune ends of codes 0, 8 and 15 at every corner."""
import argparse
import concurrent.futures
import datetime
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import lockmeas
from model_bench import source_revision

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "vco_core", "vco_varactor", "coil_1n", "vco_buffer", "ilfd", "coil_4n", "cml_div2"]
DRAWN = ("vco_core", "ilfd")           # simulated as extracted from their layouts
COIL_H = {"vco": 1e-9, "ilfd": 4e-9}   # differential inductance of coil_1n and coil_4n
TANK_INDEX = {"vco": 1, "ilfd": 2}
RAMP_START = 60e-9                     # bench/lockedges.sp
SETTLE_WINDOW = 10e-9                  # locked record before the ramp
LOCK_SPREAD_CYCLES = 0.02
SLIP_CYCLES = 0.25
TUNE_END_V = 0.2                       # fine-tune ends: 0.2 V and vdd - 0.2 V
RES_FILES = {"typical": "nom", "high": "high", "low": "low"}
# ngspice reads this from the run folder; the kit's models expect its HSPICE compatibility.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def corner_header(corner, pdk_root):
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    process = corner["process"]
    lines = [f"* lock edges at {corner['name']}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{process}.spice",
             f".include {combined}/continuous/parameters_res_{RES_FILES[res]}.spice",
             f".include {combined}/continuous/parameters_cap_{RES_FILES[cap]}.spice"]
    for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{group}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1 klu",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def read_corners(path):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def write_deck(folder, corner, code, end, tank, netlists, pdk_root):
    vdd = corner["vdd"]
    tune = TUNE_END_V if end == "low" else vdd - TUNE_END_V
    text = corner_header(corner, pdk_root)
    text += "".join(f".include {netlists[cell]}\n" for cell in CELLS)
    text += f".param band_code={code} tune={tune} tank={TANK_INDEX[tank]}\n"
    text += f".include {ROOT / 'bench' / 'lockedges.sp'}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)


def read_record(path):
    time, columns = lockmeas.read_columns(path, names=("vco", "lo", "detune_pf"))
    return time, columns


def lock_edge(time, columns, tank):
    """Detuning, in % of f_VCO/2, at which the LO first slips from its locked phase."""
    vco_edges, _ = lockmeas.differential_edges(time, columns["vco"])
    lo_edges, _ = lockmeas.differential_edges(time, columns["lo"])
    if len(vco_edges) < 8 or len(lo_edges) < 8:
        raise lockmeas.MeasureError("too few VCO or LO cycles in the record")
    vco_cycles = (vco_edges, np.arange(len(vco_edges), dtype=float))
    lo_edges = lo_edges[(lo_edges > vco_edges[0]) & (lo_edges < vco_edges[-1])]
    phase = 0.5 * np.interp(lo_edges, *vco_cycles) - np.arange(len(lo_edges))

    # locked operating point
    before = (lo_edges > RAMP_START - SETTLE_WINDOW) & (lo_edges <= RAMP_START)
    if np.count_nonzero(before) < 8:
        raise lockmeas.MeasureError("too few LO cycles before the ramp")
    if np.ptp(phase[before]) > LOCK_SPREAD_CYCLES:
        raise lockmeas.MeasureError("the divider is not locked at the operating point")
    locked_phase = np.median(phase[before])
    window = lo_edges[before]
    f_lo = (len(window) - 1) / (window[-1] - window[0])

    # first slip after the ramp starts
    after = lo_edges > RAMP_START
    slipped = np.nonzero(after & (np.abs(phase - locked_phase) > SLIP_CYCLES))[0]
    beyond = len(slipped) == 0
    t_edge = time[-1] if beyond else lo_edges[slipped[0]]
    detune = np.interp(t_edge, time, columns["detune_pf"]) * 1e-12

    f_tank = f_lo * (2.0 if tank == "vco" else 1.0)
    c_tank = 1.0 / ((2 * math.pi * f_tank) ** 2 * COIL_H[tank])
    ratio = math.sqrt(c_tank / (c_tank + detune))
    percent = (1.0 / ratio - 1.0) * 100 if tank == "vco" else (1.0 - ratio) * 100
    return percent, beyond


def run_case(case, out, netlists, pdk_root, corners):
    corner_name, code, end, tank = case
    folder = out / f"{corner_name}_code{code}_{end}_{tank}"
    write_deck(folder, corners[corner_name], code, end, tank, netlists, pdk_root)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise lockmeas.MeasureError(f"ngspice failed in {folder}")
    time, columns = read_record(folder / "lockedges.txt")
    return lock_edge(time, columns, tank)


def margins(edges):
    """Rows of (code, corner, end, below, above, margin) from {(corner, code, end, tank): (%, beyond)}."""
    rows = []
    points = sorted({key[:3] for key in edges}, key=lambda key: (key[1], key[0], key[2]))
    for corner, code, end in points:
        below = edges[(corner, code, end, "ilfd")]
        above = edges[(corner, code, end, "vco")]
        rows.append((code, corner, end, below, above, min(below[0], above[0])))
    return rows


def format_table(rows):
    lines = ["| Code | Corner | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |",
             "|---|---|---|---|---|---|"]
    for code, corner, end, below, above, margin in rows:
        cells = [f"{'>' if value[1] else ''}{value[0]:.2f}" for value in (below, above)]
        lines.append(f"| {code} | {corner} | {end} | {cells[0]} | {cells[1]} | {margin:.2f} |")
    return "\n".join(lines)


def write_table(path, table, revision=None):
    """The table under a line that names the run, which the model bench cites."""
    header = (f"Generated by scripts/lockedges.py (make lockedges) on {revision or source_revision()}, "
              f"{datetime.date.today().isoformat()}: divider lock edges past each fine-tune end, "
              "in % of f_VCO/2.")
    Path(path).write_text(header + "\n\n" + table + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--codes", default="0,8,15")
    parser.add_argument("--ends", default="low,high")
    parser.add_argument("--cells", default=str(ROOT / "build" / "xschem"))
    parser.add_argument("--pex", default=str(ROOT / "build" / "pex"),
                        help="folder of the drawn cells' extracted netlists")
    parser.add_argument("--out", default=str(ROOT / "build" / "lockedges"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    corners = read_corners(ROOT / "signoff" / "ocalock.limits.toml")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folders = {cell: Path(args.pex if cell in DRAWN else args.cells).resolve() for cell in CELLS}
    netlists = {cell: folders[cell] / f"{cell}.spice" for cell in CELLS}
    missing = [cell for cell, path in netlists.items() if not path.is_file()]
    if missing:
        print(f"lockedges: no netlist for {', '.join(missing)}", file=sys.stderr)
        return 1
    cases = [(corner, int(code), end, tank)
             for corner in args.corners.split(",")
             for code in args.codes.split(",")
             for end in args.ends.split(",")
             for tank in ("vco", "ilfd")]
    unknown = {case[0] for case in cases} - corners.keys()
    if unknown:
        print(f"lockedges: unknown corner {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    edges, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run_case, case, Path(args.out), netlists, pdk_root, corners): case
                   for case in cases}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                edges[case] = future.result()
            except lockmeas.MeasureError as error:
                failed.append(case)
                print(f"lockedges: {case[0]} code {case[1]} {case[2]} {case[3]}: {error}", file=sys.stderr)
    if failed:
        return 1
    table = format_table(margins(edges))
    print(table)
    write_table(Path(args.out) / "table.md", table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
