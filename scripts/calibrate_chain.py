#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

from logic_bench import BenchError, figure_of, run

ROOT = Path(__file__).resolve().parents[1]

# corner, supply (V)
CORNERS = (("tt", 1.8), ("slow", 1.62), ("fast", 1.98))
FIRST_MHZ = 2400
LAST_MHZ = 2483
PATH_MHZ = 2440
STEPS = 4
WINDOWS_PRESET = 3                      # windows 1 to 3 of each chained search
FIGURES = ("chain_band_mismatches", "chain_clear_mismatches", "chain_count_differences", "chain_count_max_difference",
           "chain_same_trial_max_difference", "chain_trial_mismatches", "chain_preset_mismatches")

TARGET_LINE = re.compile(r"target (\d+) continuous band (\d+) chained band (\d+)")
DRIVE_LINE = re.compile(r"drive (\d+) MHz window (\d) code (\d+) step_bit ([01]{4}) count_below (\d+) "
                        r"count_above (\d+)")
PRESET_LINE = re.compile(r"chain preset code (\d+) step_bit ([01]{4}) count_below (\d+) count_above (\d+) "
                         r"at \S+ ns")
PATH_LINE = re.compile(rf"continuous {PATH_MHZ} step (\d) trial (\d+) count (\d+) code (\d+) step_bit (\d+) "
                       r"count_below (\d+) count_above (\d+)")
PATH_FIELDS = ("trial", "count", "code", "step_bit", "count_below", "count_above")


def targets_of(text, first_mhz, last_mhz):
    """Continuous and chained band of each target, which must come once each and in order."""
    order = []
    bands = {}
    for line in text.splitlines():
        if not line.startswith("target"):
            continue
        match = TARGET_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"cannot read '{line.strip()}'")
        target, continuous, chained = map(int, match.groups())
        order.append(target)
        bands[target] = (continuous, chained)
    if order != list(range(first_mhz, last_mhz + 1)):
        raise BenchError(f"the log has {len(order)} target lines, not one for each of {first_mhz} to {last_mhz} MHz")
    return bands


def preset_breaks(text):
    """Each preset that the bench drove must be printed by the wrapper exactly
    once, with the same values, before the next one is driven."""
    breaks = []
    drives = 0
    pending = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("drive", "target")):
            if pending:
                breaks.append(f"no wrapper preset line after '{pending[0]}'")
                pending = None
        if line.startswith("drive"):
            match = DRIVE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"cannot read '{line}'")
            drives += 1
            pending = (line, match.groups()[2:])
        elif line.startswith("chain preset"):
            match = PRESET_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"cannot read '{line}'")
            if not pending:
                breaks.append(f"'{line}' with no preset driven")
            elif match.groups() != pending[1]:
                breaks.append(f"'{line}' after '{pending[0]}'")
            pending = None
    if pending:
        breaks.append(f"no wrapper preset line after '{pending[0]}'")
    return drives, breaks


def model_path(text):
    """The continuous search's registers after each step at 2440 MHz."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"continuous {PATH_MHZ}")]
    steps = []
    for line in lines:
        match = PATH_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"cannot read '{line}'")
        step, *values = map(int, match.groups())
        if step != len(steps):
            raise BenchError(f"'{line}' out of order")
        steps.append(dict(zip(PATH_FIELDS, values)))
    if len(steps) != STEPS:
        raise BenchError(f"the log has {len(steps)} steps of the path at {PATH_MHZ} MHz, not {STEPS}")
    return steps


def read_log(text, first_mhz, last_mhz):
    if "$finish called" not in text:
        raise BenchError("the bench ended before its $finish")
    figures = {name: figure_of(text, name) for name in FIGURES}
    bands = targets_of(text, first_mhz, last_mhz)
    differing = sum(continuous != chained for continuous, chained in bands.values())
    if differing != figures["chain_band_mismatches"]:
        raise BenchError(f"{differing} target lines differ in band, but chain_band_mismatches = "
                         f"{figures['chain_band_mismatches']}")
    if figures["chain_clear_mismatches"] > figures["chain_band_mismatches"]:
        raise BenchError(f"chain_clear_mismatches = {figures['chain_clear_mismatches']} is more than the "
                         f"{figures['chain_band_mismatches']} band mismatches")
    drives, breaks = preset_breaks(text)
    if drives != WINDOWS_PRESET * len(bands):
        raise BenchError(f"{drives} presets driven for {len(bands)} targets")
    path = model_path(text) if first_mhz <= PATH_MHZ <= last_mhz else None
    return figures, breaks, path


def compile_bench(wrapper, folder):
    # the tools run inside the folder, so every path given them is absolute
    folder = Path(folder).resolve()
    compiled = folder / "calibrate_chain_tb.vvp"
    sources = [ROOT / "bench" / "calibrate_chain_tb.sv", Path(wrapper).resolve(), ROOT / "rtl" / "ocalock_ctrl.sv",
               ROOT / "model" / "ocalock_analog.sv"]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    run(["iverilog", "-g2012", "-Wall", "-s", "calibrate_chain_tb", "-o", str(compiled), *map(str, sources)],
        folder / "compile.log", folder)
    return compiled


def simulate(compiled, corner, vdd, first_mhz, last_mhz, folder, params_folder=ROOT / "model"):
    folder = Path(folder).resolve()
    params = Path(params_folder).resolve() / f"params_{corner}.txt"
    if not params.is_file():
        raise BenchError(f"missing {params}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run(["vvp", "-n", str(compiled), f"+vdd={vdd}", f"+ocalock_params={params}",
                  f"+first_mhz={first_mhz}", f"+last_mhz={last_mhz}"], folder / f"{corner}.log", folder)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    return output, cpu_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chained calibration windows against the continuous search, "
                                                 "around the model in Icarus.")
    parser.add_argument("--corners", default=",".join(corner for corner, _ in CORNERS))
    parser.add_argument("--first-mhz", type=int, default=FIRST_MHZ)
    parser.add_argument("--last-mhz", type=int, default=LAST_MHZ)
    parser.add_argument("--wrapper", type=Path, default=ROOT / "bench" / "calibrate_chain.sv",
                        help="the calibration wrapper of ocalock_ctrl")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "calibrate_chain")
    parser.add_argument("--params", type=Path, default=ROOT / "model",
                        help="folder of the model's parameter sets, params_CORNER.txt")
    arguments = parser.parse_args(argv)

    supplies = dict(CORNERS)
    corners = arguments.corners.split(",")
    status = 0
    try:
        unknown = [corner for corner in corners if corner not in supplies]
        if unknown:
            raise BenchError(f"unknown corner {', '.join(unknown)}")
        if not FIRST_MHZ <= arguments.first_mhz <= arguments.last_mhz <= LAST_MHZ:
            raise BenchError(f"targets {arguments.first_mhz} to {arguments.last_mhz} MHz are not within "
                             f"{FIRST_MHZ} to {LAST_MHZ}")
        folder = arguments.out
        folder.mkdir(parents=True, exist_ok=True)
        compiled = compile_bench(arguments.wrapper, folder)
        for corner in corners:
            output, cpu_s = simulate(compiled, corner, supplies[corner], arguments.first_mhz, arguments.last_mhz,
                                     folder, arguments.params)
            try:
                figures, breaks, _ = read_log(output, arguments.first_mhz, arguments.last_mhz)
            except BenchError as error:
                raise BenchError(f"{corner}: {error}, see {folder / f'{corner}.log'}")
            for line in output.splitlines():
                if line.startswith(("BAND", "PRESET")):
                    print(f"{corner}: {line}", file=sys.stderr)
            for line in breaks:
                print(f"{corner}: {line}", file=sys.stderr)
            # A band that differs where a decision lay within a count of its threshold is the
            # count's resolution, printed above; one that differs elsewhere is a fault of the chain.
            if figures["chain_clear_mismatches"] or figures["chain_preset_mismatches"] or breaks:
                status = 1
            summary = ", ".join(f"{name} = {value}" for name, value in figures.items())
            print(f"{corner} ({supplies[corner]} V): {summary}, preset lines broken = {len(breaks)}, "
                  f"{cpu_s:.1f} CPU s")
    except BenchError as error:
        print(f"calibrate_chain: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
