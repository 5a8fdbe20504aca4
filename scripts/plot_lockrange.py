#!/usr/bin/env python3
"""Plot the LO phase against half the VCO phase in each case of the lockrange bench."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lockmeas  # noqa: E402

# Case, its start and the start of its measuring window in ns, as stepped by bench/lockrange.sp.
CASES = (("c0_low", 0.0, 31.5), ("c0_high", 40.0, 54.5), ("c8_high", 64.0, 90.5),
         ("c8_low", 100.0, 114.5), ("c15_low", 124.0, 150.5), ("c15_high", 160.0, 174.5))
WINDOW_NS = 8.0
MIN_EDGES = 8


def phase_tracks(time, columns):
    """LO phase less half the VCO phase, in LO cycles, for each case, and its drift
    across the measuring window in ppm of the LO frequency."""
    vco_edges, _ = lockmeas.differential_edges(time, columns["vco"])
    lo_edges, _ = lockmeas.differential_edges(time, columns["lo"])
    if len(vco_edges) < 2 * MIN_EDGES or len(lo_edges) < MIN_EDGES:
        raise lockmeas.MeasureError("too few VCO or LO cycles in the record")
    vco_cycles = (vco_edges, np.arange(len(vco_edges), dtype=float))
    lo_edges = lo_edges[(lo_edges > vco_edges[0]) & (lo_edges < vco_edges[-1])]
    relative = 0.5 * np.interp(lo_edges, *vco_cycles) - np.arange(len(lo_edges))

    tracks = {}
    for name, start, window in CASES:
        case = (lo_edges >= start * 1e-9) & (lo_edges <= (window + WINDOW_NS) * 1e-9)
        measured = case & (lo_edges >= window * 1e-9)
        if np.count_nonzero(measured) < MIN_EDGES:
            raise lockmeas.MeasureError(f"too few LO edges in the window of case {name}")
        edges = lo_edges[measured]
        final = relative[measured][-1]
        drift_cycles = relative[measured][-1] - relative[measured][0]
        window_cycles = len(edges) - 1
        tracks[name] = {"time": lo_edges[case], "phase": relative[case] - final,
                        "start": start * 1e-9, "window": window * 1e-9,
                        "drift_ppm": abs(drift_cycles) / window_cycles * 1e6}
    return tracks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with columns time vco lo")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        time, columns = lockmeas.read_columns(args.data, names=("vco", "lo"))
        tracks = phase_tracks(time, columns)
    except lockmeas.MeasureError as error:
        print(f"plot_lockrange: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(2, 3, figsize=(7.5, 4.2), sharey=True)
    for axis, (name, track) in zip(axes.flat, tracks.items()):
        since = (track["time"] - track["start"]) * 1e9
        axis.plot(since, track["phase"], ".", ms=1.5)
        window = (track["window"] - track["start"]) * 1e9
        axis.axvspan(window, window + WINDOW_NS, color="0.85")
        axis.set_ylim(-0.15, 0.15)
        axis.set_title(f"{name}: {track['drift_ppm']:.0f} ppm in window", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("ns after the step", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("LO - VCO/2 phase\n(LO cycles)", fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=72)

    for name, track in tracks.items():
        print(f"{name}_drift_ppm = {track['drift_ppm']:.4g}")
    print(f"worst_drift_ppm = {max(track['drift_ppm'] for track in tracks.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
