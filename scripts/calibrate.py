#!/usr/bin/env python3
"""Chained transistor calibration: four count windows side by side, then the chain check and record."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import calibrate_chain

TARGET_MHZ = 2440
WINDOWS = 4
REF_PERIOD_US = 0.03125
STEP_CYCLES = 105                       # settle, count and read of one search step
THRESHOLD = 100 * TARGET_MHZ / 256      # count at the target, 953.125 edges
# The 3 ps trapezoidal step reads the VCO 0.055% low against 1 ps, in a 60 ns
# wake at band 8 (make calibrate-step, commit bc6e462): 0.52 of a count here.
STEP_COUNT_ERROR = 0.52
FIELDS = ("preset_en", "code", "step_bit", "count_below", "count_above")
REGISTERS = ("code", "step_bit", "count_below", "count_above")

PRESET_LINE = re.compile(r"chain preset code (\d+) step_bit ([01]{4}) count_below (\d+) count_above (\d+) at")
STEP_LINE = re.compile(r"chain step code (\d+) step_bit ([01]{4}) count_below (\d+) count_above (\d+) count (\d+) at")
DONE_LINE = re.compile(r"chain done code (\d+) at")
FIGURE_LINE = re.compile(r"^(trial_code|f_vco_ghz|ready_us|final_code|f_lo_mhz|lo_over_8_clk_ppm) = (\S+)\s*$")


class CalibrationError(Exception):
    pass


def read_path(path):
    """The preset registers of each window, from a table of window, preset_en,
    code, step_bit (as a number), count_below and count_above."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error.strerror}")
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 1 + len(FIELDS) or not all(field.isdigit() for field in fields):
            raise CalibrationError(f"{path} line {number}: expected six whole numbers")
        window, *values = (int(field) for field in fields)
        row = dict(zip(FIELDS, values))
        if window >= WINDOWS or window in rows:
            raise CalibrationError(f"{path} line {number}: window {window} out of range or given twice")
        if row["preset_en"] > 1 or row["code"] > 15 or row["step_bit"] not in (1, 2, 4, 8) \
                or row["count_below"] > 2047 or row["count_above"] > 2047:
            raise CalibrationError(f"{path} line {number}: a register value out of range")
        if (window == 0) == bool(row["preset_en"]):
            raise CalibrationError(f"{path} line {number}: only window 0 runs from reset")
        if window == 0 and (row["code"], row["step_bit"], row["count_below"], row["count_above"]) != (0, 8, 0, 0):
            raise CalibrationError(f"{path} line {number}: window 0 starts from the reset values 0 8 0 0")
        if row["preset_en"] and row["step_bit"] != 8 >> window:
            raise CalibrationError(f"{path} line {number}: window {window} trials bit {3 - window}")
        rows[window] = row
    if sorted(rows) != list(range(WINDOWS)):
        raise CalibrationError(f"{path}: needs windows 0 to {WINDOWS - 1}")
    return rows


def sim_command(window, row, out):
    command = ["signoff", "sim", "bench/calibrate.toml", "calibrate", "--corner", "tt", "--samples", "0",
               "--out", str(out), "-j", "1", "--at", f"window={window}",
               "--at", f"preset_en={row['preset_en']}", "--at", f"preset_code={row['code']}",
               "--at", f"preset_step={row['step_bit']}", "--at", f"preset_below={row['count_below']}",
               "--at", f"preset_above={row['count_above']}"]
    return command


def run_windows(rows, windows, out):
    """Every window at once, each in its own folder and on one thread."""
    processes = {}
    for window in windows:
        folder = out / f"window_{window}"
        log = open(out / f"window_{window}.log", "w")
        processes[window] = (subprocess.Popen(sim_command(window, rows[window], folder), stdout=log,
                                              stderr=subprocess.STDOUT), log)
    failed = []
    for window, (process, log) in processes.items():
        if process.wait() != 0:
            failed.append(window)
        log.close()
    return failed


def run_log(out, window):
    logs = sorted((out / f"window_{window}" / "spec" / "calibrate").glob("*/run.log"))
    if len(logs) != 1:
        raise CalibrationError(f"window {window}: expected one run log under {out / f'window_{window}'}, "
                               f"found {len(logs)}")
    return logs[0].read_text(errors="replace")


def registers(match):
    code, step_bit, below, above = match.groups()[:4]
    return {"code": int(code), "step_bit": int(step_bit, 2), "count_below": int(below),
            "count_above": int(above)}


def parse_run(text, window):
    """Presets, the registers after the window's step, its count and the
    figures of one run's log. The log holds carriage returns from ngspice's
    progress lines."""
    lines = text.replace("\r", "\n").splitlines()
    presets = [registers(m) for m in map(PRESET_LINE.search, lines) if m]
    steps = [m for m in map(STEP_LINE.search, lines) if m]
    done = [int(m.group(1)) for m in map(DONE_LINE.search, lines) if m]
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CalibrationError(f"window {window}: unreadable figure line {line.strip()!r}")
    if len(presets) != (1 if window else 0):
        raise CalibrationError(f"window {window}: {len(presets)} preset lines in the log")
    # A window from reset passes through no other step, so its first step line is its own.
    if not steps:
        raise CalibrationError(f"window {window}: the step never ended in the log")
    needed = ["trial_code", "f_vco_ghz"]
    if window == WINDOWS - 1:
        needed += ["ready_us", "final_code", "f_lo_mhz", "lo_over_8_clk_ppm"]
        if len(done) != 1:
            raise CalibrationError(f"window {window}: the search did not end once in the log")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CalibrationError(f"window {window}: no {', '.join(missing)} in the log")
    result = {"presets": presets[0] if presets else None, "after": registers(steps[0]),
              "count": int(steps[0].group(5)), "figures": figures, "done": done[0] if done else None}
    return result


def expected_after(preset, count):
    """The search registers after a step that starts from these registers and
    counts this many edges, as READ sets them."""
    kept = count <= THRESHOLD
    return {"code": preset["code"] | preset["step_bit"] if kept else preset["code"],
            "step_bit": preset["step_bit"] >> 1,
            "count_below": count if kept else (preset["count_above"] if preset["code"] == 0
                                               else preset["count_below"]),
            "count_above": preset["count_above"] if kept else count}


def expected_final(after):
    """The code that DECIDE chooses from the registers after the last step."""
    code, below, above = after["code"], after["count_below"], after["count_above"]
    if code == 15:
        return 15
    if code == 0:
        # code 0 was never counted: chosen when the target lies below code 1
        # by more than half of the step from code 1 to 2
        return 1 if 3 * above - below <= 2 * THRESHOLD else 0
    return code + 1 if below + above <= 2 * THRESHOLD else code


def check_chain(rows, results):
    """Each run's presets must be those of the path, each window's registers
    at its end those that its presets and its count give (a preset that did
    not take shows here), and those that the next run preset."""
    breaks = []
    for window in range(WINDOWS):
        start = {name: rows[window][name] for name in REGISTERS}
        wanted = expected_after(start, results[window]["count"])
        if results[window]["after"] != wanted:
            breaks.append(f"window {window} ended with {results[window]['after']}, its presets and count "
                          f"{results[window]['count']} give {wanted}")
    for window in range(1, WINDOWS):
        wanted = {name: rows[window][name] for name in REGISTERS}
        if results[window]["presets"] != wanted:
            breaks.append(f"window {window} preset {results[window]['presets']}, the path gives {wanted}")
    last = results[WINDOWS - 1]
    if last["done"] != expected_final(last["after"]):
        breaks.append(f"the search ended on code {last['done']}, its registers give {expected_final(last['after'])}")
    for window in range(WINDOWS - 1):
        after = results[window]["after"]
        for name in REGISTERS:
            preset = rows[window + 1][name]
            if after[name] != preset:
                breaks.append(f"window {window} ended with {name} {after[name]}, window {window + 1} "
                              f"preset {preset}")
    return breaks


def decision(window, rows, result):
    """Kept or rejected, and the margin in counts from the threshold."""
    trial = rows[window]["code"] | rows[window]["step_bit"]
    kept = result["after"]["code"] & rows[window]["step_bit"] != 0
    return trial, kept, (THRESHOLD - result["count"]) if kept else (result["count"] - THRESHOLD)


def model_path(folder, params_folder=calibrate_chain.ROOT / "model"):
    """The model's continuous search at the target at tt, step by step."""
    try:
        compiled = calibrate_chain.compile_bench(calibrate_chain.ROOT / "bench" / "calibrate_chain.sv", folder)
        output, _ = calibrate_chain.simulate(compiled, "tt", 1.8, TARGET_MHZ, TARGET_MHZ, folder, params_folder)
        return calibrate_chain.read_log(output, TARGET_MHZ, TARGET_MHZ)[2]
    except calibrate_chain.BenchError as error:
        raise CalibrationError(f"model path: {error}")


def record(rows, results, breaks, model):
    lines = [f"# Transistor calibration at {TARGET_MHZ} MHz, tt", "",
             "| Window | Trial code | Count | Decision | Margin (counts) | f_VCO (GHz) | Model trial, count |",
             "|---|---|---|---|---|---|---|"]
    close = []
    for window in range(WINDOWS):
        result = results[window]
        trial, kept, margin = decision(window, rows, result)
        if int(result["figures"]["trial_code"]) != trial:
            raise CalibrationError(f"window {window}: the band read {result['figures']['trial_code']:g}, "
                                   f"the trial is code {trial}")
        if margin < STEP_COUNT_ERROR:
            close.append(f"window {window}")
        lines.append(f"| {window} | {trial} | {result['count']} | {'kept' if kept else 'rejected'} | "
                     f"{margin:.3f} | {result['figures']['f_vco_ghz']:.5f} | "
                     f"{model[window]['trial']}, {model[window]['count']} |")
    last = results[WINDOWS - 1]
    after = last["after"]
    total = after["count_below"] + after["count_above"]
    if after["code"]:
        # code + 1 is chosen when the two bracketing counts sum to at most twice the threshold
        sum_margin = abs(2 * THRESHOLD - total)
        if sum_margin < 2 * STEP_COUNT_ERROR:
            close.append("the nearer-code decision")
        nearer = (f"- nearer-code decision: counts {after['count_below']} + {after['count_above']} = {total} "
                  f"against {2 * THRESHOLD:g}, margin {sum_margin:.3f} counts")
    else:
        nearer = "- the code-0 rule decided the last step"
    search_us = last["figures"]["ready_us"] + (WINDOWS - 1) * STEP_CYCLES * REF_PERIOD_US
    lines += ["",
              f"- final code {last['done']} (band read {last['figures']['final_code']:g} after ready)",
              nearer,
              f"- search time {search_us:.4f} us from enable (the last run's {last['figures']['ready_us']:.4f} us "
              f"plus {WINDOWS - 1} steps of {STEP_CYCLES} reference cycles)",
              f"- LO {last['figures']['f_lo_mhz']:.3f} MHz at vtune = VDD/2, "
              f"{last['figures']['lo_over_8_clk_ppm']:.1f} ppm from 8 x clk_count",
              f"- step error {STEP_COUNT_ERROR} of a count; "
              + ("every decision is further from its threshold" if not close else
                 "closer than that, to be run again at a finer step: " + ", ".join(close)),
              "- chain held" if not breaks else "- chain broken: " + "; ".join(breaks)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path", help="table of the registers that each window presets")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs and the record")
    parser.add_argument("--windows", default="0,1,2,3", help="windows to run in --out")
    parser.add_argument("--no-run", action="store_true", help="only read the runs already made")
    parser.add_argument("--others", type=Path, help="folder of the windows not in --windows, if not --out")
    parser.add_argument("--params", type=Path, default=calibrate_chain.ROOT / "model",
                        help="folder of the model's parameter sets, for the model's own path")
    args = parser.parse_args(argv)
    try:
        rows = read_path(args.path)
        windows = [int(window) for window in args.windows.split(",")]
        if any(window not in rows for window in windows):
            raise CalibrationError(f"--windows {args.windows}: not among 0 to {WINDOWS - 1}")
        args.out.mkdir(parents=True, exist_ok=True)
        if not args.no_run:
            failed = run_windows(rows, windows, args.out)
            if failed:
                raise CalibrationError(f"the run of window {', '.join(map(str, failed))} failed, "
                                       f"see {args.out}")
        results = {window: parse_run(run_log(args.out if window in windows or not args.others else args.others,
                                             window), window)
                   for window in range(WINDOWS)}
        breaks = check_chain(rows, results)
        model_folder = args.out / "model"
        model_folder.mkdir(exist_ok=True)
        text = record(rows, results, breaks, model_path(model_folder, args.params))
    except CalibrationError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    (args.out / "record.md").write_text(text)
    print(text, end="")
    return 0 if not breaks else 1


if __name__ == "__main__":
    sys.exit(main())
