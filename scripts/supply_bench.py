#!/usr/bin/env python3
"""Running supply current: the analog macro with its logic in d_cosim, plus the
synthesised logic alone on kit-cell transistors while counting.

Runs as a sign-off command bench. Each part is a plain deck in bench/ whose
project includes are inlined with the sign-off header and cell netlist put in
front, and the figure printed is the sum of both parts.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = (("bench/supply_macro.sp", "idd_macro_ma"), ("bench/supply_logic.sp", "idd_logic_ma"))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')
COSIM_FAILURES = ("mismatched XSPICE/co-simulator", "Unable to open input file")


class BenchError(Exception):
    pass


def expand(path, environment, seen=()):
    """Deck text with project includes inlined; kit includes keep their line."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    out = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", environment["PDK_ROOT"])
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip('"'))
            if not target.is_absolute():
                target = (path.parent / target).resolve()
            if ROOT in target.parents:
                out.extend(expand(target, environment, seen + (path,)))
                continue
            line = f".include {target}"
        out.append(line)
    return out


def localise_cosim(lines, folder):
    """Deck lines whose d_cosim files are linked into the run folder.

    ngspice lower-cases the model card, so a path with capitals would name a
    file that does not exist. Each file gets a lower-case link beside the deck.
    """
    out = []
    count = 0
    for line in lines:
        def link(match):
            nonlocal count
            target = Path(match.group(1))
            if not target.is_file():
                raise BenchError(f"no co-simulation file {target}")
            name = f"cosim{count}.vvp"
            count += 1
            path = Path(folder) / name
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target.resolve())
            return f'sim_args=["./{name}"]'
        out.append(SIM_ARGS.sub(link, line))
    return out


def cosim_failure(text):
    """The first line of an ngspice log that shows the logic never ran, or None."""
    for line in text.splitlines():
        if any(sign in line for sign in COSIM_FAILURES):
            return line.strip()
    return None


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_part(deck, figure, environment, folder):
    lines = localise_cosim(expand(ROOT / deck, environment), folder)
    body = [lines[0], f".include {environment['SIGNOFF_HEADER']}",
            f".include {environment['SIGNOFF_NETLIST']}"] + lines[1:]
    name = Path(deck).stem
    deck_path = folder / f"{name}.sp"
    deck_path.write_text("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failure = cosim_failure(result.stdout + result.stderr)
    if failure:
        raise BenchError(f"{deck}: the logic did not run ({failure}); see {name}.log")
    values = figures_of(result.stdout)
    if result.returncode != 0 or figure not in values:
        raise BenchError(f"{deck}: ngspice gave no {figure} (exit {result.returncode}); see {name}.log")
    notes = [line for line in result.stdout.splitlines() if line.startswith("note:")]
    return values[figure], notes


def main():
    environment = dict(os.environ)
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
               if not environment.get(key)]
    if missing:
        print(f"supply_bench: not set: {' '.join(missing)}", file=sys.stderr)
        return 1
    folder = Path(environment["SIGNOFF_DIR"])
    total = 0.0
    try:
        for deck, figure in PARTS:
            value, notes = run_part(deck, figure, environment, folder)
            print(f"{figure} = {value:.6g}")
            for note in notes:
                print(note)
            total += value
    except BenchError as error:
        print(f"supply_bench: {error}", file=sys.stderr)
        return 1
    print(f"idd_ma = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
