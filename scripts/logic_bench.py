#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bench file, top module, count it prints, figure the count adds to
SIMULATIONS = (
    ("bench/logic_tb.sv", "logic_tb", "bench_failures", "bench_failures"),
    ("bench/logic_powerup_tb.sv", "logic_powerup_tb", "powerup_failures", "bench_failures"),
    ("bench/logic_reset_tb.sv", "logic_reset_tb", "reset_unknowns", "reset_unknowns"),
)


class BenchError(Exception):
    pass


def figure_of(text, name):
    """The one count printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"{name}\b", line.strip())]
    if not lines:
        raise BenchError(f"no {name} in the log")
    if len(lines) > 1:
        raise BenchError(f"{name} printed {len(lines)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"cannot read '{lines[0]}'")
    return int(match.group(1))


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error.strerror}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(bench, top, name, model, params, folder):
    compiled = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Y", ".sv", "-y", str(model), "-y", str(ROOT / "rtl"),
         "-s", top, "-o", str(compiled), str(ROOT / bench)],
        folder / f"{top}.compile.log", folder)
    output = run(["vvp", "-n", str(compiled), f"+ocalock_params={params}"], folder / f"{top}.log", folder)
    if "$finish called" not in output:
        raise BenchError(f"{top} ended before its $finish, see {top}.log")
    value = figure_of(output, name)
    reports = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reports[:10]:
        print(f"{top}: {line}", file=sys.stderr)
    return value


def sum_figures(counts):
    """{figure: total} from (count name, figure, value) triples."""
    figures = {}
    for _, figure, value in counts:
        figures[figure] = figures.get(figure, 0) + value
    return figures


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench and reset test in Icarus.")
    parser.add_argument("--model", type=Path, default=ROOT / "model", help="folder of ocalock_model.sv")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params_tt.txt")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = arguments.model.resolve()
    params = arguments.params.resolve()

    try:
        for path in (model / "ocalock_model.sv", params):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        counts = [(name, figure, simulate(bench, top, name, model, params, folder))
                  for bench, top, name, figure in SIMULATIONS]
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, figure, value in counts:
        if name != figure:
            print(f"note: {name} = {value}, counted in {figure}")
    for figure, value in sum_figures(counts).items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
