#!/usr/bin/env python3
"""Plot the model's VCO tuning curves, one per band code, from the model bench's CSV."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = 16


class PlotError(Exception):
    pass


def read_curves(path):
    """vctl levels and a (levels x codes) array of f_VCO in GHz."""
    try:
        with open(path) as handle:
            header = handle.readline().strip().split(",")
            rows = [line.strip().split(",") for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    expected = ["vctl_v"] + [f"code{code}_ghz" for code in range(CODES)]
    if header != expected:
        raise PlotError(f"{path}: header is not vctl_v, code0_ghz .. code15_ghz")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PlotError(f"{path}: a row is not numeric or has the wrong number of fields")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise PlotError(f"{path}: too few rows or a ragged row")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1:] <= 0):
        raise PlotError(f"{path}: vctl must rise and every frequency must be positive")
    return data[:, 0], data[:, 1:]


def plot(levels, frequencies, out, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.6))
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, frequencies.shape[1]))
    for code in range(frequencies.shape[1]):
        axes.plot(levels, frequencies[:, code], color=colours[code], linewidth=1.0)
        axes.annotate(str(code), (levels[-1], frequencies[-1, code]), fontsize=6,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("f_VCO (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv", help="tuning CSV written by scripts/model_bench.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="model tuning curves, codes 0 to 15")
    args = parser.parse_args(argv)
    try:
        levels, frequencies = read_curves(args.csv)
        plot(levels, frequencies, args.png, args.title)
    except PlotError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
