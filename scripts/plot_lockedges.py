#!/usr/bin/env python3
"""Plot the divider's lock range at each fine-tune end from the table that lockedges.py prints."""
import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = "| Code | Corner | End | ILFD low by (%) | ILFD high by (%) | Margin (%) |"
CORNERS = ("tt", "slow", "fast")
NUMBER = re.compile(r"^>?([0-9]+(?:\.[0-9]+)?)$")
PLANNED_MARGIN = 0.7


class TableError(Exception):
    pass


def read_table(text):
    """Rows of (code, corner, end, below, above, margin) from the first lock-edge table."""
    lines = text.splitlines()
    try:
        start = lines.index(HEADER)
    except ValueError:
        raise TableError("no lock-edge table")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise TableError(f"row with {len(cells)} cells: {line}")
        code, corner, end = cells[:3]
        if not code.isdigit() or corner not in CORNERS or end not in ("low", "high"):
            raise TableError(f"row not understood: {line}")
        values = []
        for cell in cells[3:]:
            match = NUMBER.match(cell)
            if not match:
                raise TableError(f"not a figure: '{cell}' in {line}")
            values.append(float(match.group(1)))
        below, above, margin = values
        if abs(margin - min(below, above)) > 0.011:
            raise TableError(f"margin is not the nearer edge: {line}")
        rows.append((int(code), corner, end, below, above, margin))
    if not rows:
        raise TableError("the lock-edge table has no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="text holding the table that lockedges.py prints")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        with open(args.table) as handle:
            rows = read_table(handle.read())
    except OSError as error:
        print(f"plot_lockedges: cannot read {args.table}: {error.strerror}", file=sys.stderr)
        return 1
    except TableError as error:
        print(f"plot_lockedges: {args.table}: {error}", file=sys.stderr)
        return 1

    rows.sort(key=lambda row: (CORNERS.index(row[1]), row[0], row[2] == "high"))
    figure, axes = plt.subplots(figsize=(7.0, 3.2))
    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
    for index, (code, corner, end, below, above, _) in enumerate(rows):
        axes.plot([index, index], [-below, above], color=colours[corner], linewidth=5,
                  solid_capstyle="butt")
    for level in (-PLANNED_MARGIN, PLANNED_MARGIN):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(rows)))
    axes.set_xticklabels([f"{row[1]}\n{row[0]} {row[2]}" for row in rows], fontsize=6)
    axes.set_ylabel("ILFD detuning held (% of f_VCO/2)")
    axes.set_title(args.title or "Divider lock range at each fine-tune end (dashed: planned 0.7% margin)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
