#!/usr/bin/env python3
"""Plot a wake record: tank and LO voltages, and the LO phase against half the VCO."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import lockmeas  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        time, columns = lockmeas.read_columns(args.data)
        figures, _, track = lockmeas.measure(time, columns)
    except lockmeas.MeasureError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time * 1e9, columns["vco"], lw=0.3, label="VCO tank (differential)")
    top.plot(time * 1e9, columns["lo"], lw=0.3, label="LO (differential)")
    top.plot(time * 1e9, columns["enable"], lw=1.0, label="enable")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(track["lo_edges"] * 1e9, track["phase"], ".", ms=2)
    bottom.axhspan(-lockmeas.LOCK_TOLERANCE_CYCLES, lockmeas.LOCK_TOLERANCE_CYCLES, color="0.85")
    if track["t_lock"] is not None:
        bottom.axvline(track["t_lock"] * 1e9, color="k", lw=0.8)
    bottom.set_ylim(-0.3, 0.3)
    bottom.set_ylabel("LO phase - VCO phase / 2\n(LO cycles, final value removed)")
    bottom.set_xlabel("time (ns)")
    summary = ", ".join(f"{name} {figures[name]:.4g}" for name in ("f_vco_ghz", "lock_ns", "divide_error_ppm")
                        if name in figures)
    top.set_title(f"{args.title} {summary}".strip(), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
