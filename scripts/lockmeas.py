#!/usr/bin/env python3
"""Lock time and division error of the LO and counter clock against the VCO.

Reads a wrdata file with one time column and the columns vco (differential
tank voltage), lo (differential LO), clk (clk_count) and enable, and prints
figure lines for the sign-off benches.
"""
import argparse
import sys

import numpy as np

LOCK_TOLERANCE_CYCLES = 0.02  # phase band around the final LO phase, 7.2 degrees
FINAL_EDGES = 16              # LO edges that define the final phase
MIN_LOCKED_EDGES = 32         # locked LO edges needed before the record ends
MIN_CLOCK_EDGES = 4


class MeasureError(Exception):
    pass


def read_columns(path, names=("vco", "lo", "clk", "enable")):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column must be time")
    columns = {}
    for name in names:
        matches = [i for i, field in enumerate(header) if field == name or field.endswith(f"({name})")]
        if len(matches) != 1:
            raise MeasureError(f"{path}: no single column named {name}")
        columns[name] = matches[0]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric")
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 100:
        raise MeasureError(f"{path}: too few rows or a ragged row")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite value or time going backwards")
    return data[:, 0], {name: data[:, index] for name, index in columns.items()}


def rising_edges(time, signal, low, level):
    """Times where the signal rises through level after it was below low,
    interpolated linearly."""
    edges = []
    armed = False
    for i in range(1, len(signal)):
        if signal[i] < low:
            armed = True
        elif armed and signal[i - 1] < level <= signal[i]:
            fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(edges)


def window_edges(time, signal, start, end, min_swing):
    """Rising edges of an oscillation between start and end, through the centre of
    the window's second half, with a quarter of its swing as hysteresis."""
    inside = (time >= start) & (time <= end)
    t = time[inside]
    v = signal[inside]
    if len(v) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    tail = v[len(v) // 2:]
    swing = 0.5 * (np.max(tail) - np.min(tail))
    if swing <= 0 or swing < min_swing:
        raise MeasureError(f"no oscillation between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    centre = 0.5 * (np.max(tail) + np.min(tail))
    return rising_edges(t, v, centre - 0.25 * swing, centre)


def differential_edges(time, signal):
    tail = signal[int(0.8 * len(signal)):]
    amplitude = 0.5 * (np.max(tail) - np.min(tail))
    if amplitude <= 0:
        raise MeasureError("signal has no swing at the end of the record")
    centre = 0.5 * (np.max(tail) + np.min(tail))
    hysteresis = 0.25 * amplitude
    return rising_edges(time, signal, centre - hysteresis, centre), amplitude


def ratio_error_ppm(vco_cycles, edges, ratio):
    """Division error over the span of edges, in ppm of the ideal ratio."""
    counted = np.interp(edges[-1], *vco_cycles) - np.interp(edges[0], *vco_cycles)
    return abs(counted / (ratio * (len(edges) - 1)) - 1.0) * 1e6


def measure(time, columns):
    vco_edges, _ = differential_edges(time, columns["vco"])
    lo_edges, lo_amplitude = differential_edges(time, columns["lo"])
    clk = columns["clk"]
    clk_mid = 0.5 * (np.max(clk) + np.min(clk))
    clk_span = np.max(clk) - np.min(clk)
    clk_edges = rising_edges(time, clk, clk_mid - 0.2 * clk_span, clk_mid)
    enable = columns["enable"]
    enable_edges = rising_edges(time, enable, 0.3 * np.max(enable), 0.5 * np.max(enable))
    if len(enable_edges) != 1:
        raise MeasureError(f"expected one rising edge of enable, found {len(enable_edges)}")
    t_enable = enable_edges[0]
    if len(vco_edges) < 4 * MIN_LOCKED_EDGES or len(lo_edges) < MIN_LOCKED_EDGES + FINAL_EDGES:
        raise MeasureError("too few VCO or LO cycles in the record")

    # LO phase against half the VCO phase, in LO cycles
    vco_cycles = (vco_edges, np.arange(len(vco_edges), dtype=float))
    inside = (lo_edges > vco_edges[0]) & (lo_edges < vco_edges[-1])
    lo_edges = lo_edges[inside]
    relative = 0.5 * np.interp(lo_edges, *vco_cycles) - np.arange(len(lo_edges))
    final = np.median(relative[-FINAL_EDGES:])
    outside = np.nonzero(np.abs(relative - final) > LOCK_TOLERANCE_CYCLES)[0]
    first_locked = outside[-1] + 1 if len(outside) else 0
    figures = {
        "f_vco_ghz": (len(vco_edges) - 1) / (vco_edges[-1] - vco_edges[0]) * 1e-9,
        "lo_swing_v": lo_amplitude,
    }
    window = lo_edges[-(FINAL_EDGES + MIN_LOCKED_EDGES):]
    lo_error = ratio_error_ppm(vco_cycles, window, 2.0)
    figures["f_lo_ghz"] = (len(window) - 1) / (window[-1] - window[0]) * 1e-9
    locked = len(lo_edges) - first_locked >= MIN_LOCKED_EDGES
    track = {"lo_edges": lo_edges, "phase": relative - final, "t_enable": t_enable, "t_lock": None}
    if locked:
        t_lock = lo_edges[first_locked]
        track["t_lock"] = t_lock
        figures["lock_ns"] = (t_lock - t_enable) * 1e9
        # The ratio is taken over the later half of the locked record, because
        # the phase may still move by the lock band just after the lock edge.
        settled = first_locked + (len(lo_edges) - first_locked) // 2
        lo_error = ratio_error_ppm(vco_cycles, lo_edges[settled:], 2.0)
        clk_after = clk_edges[(clk_edges > lo_edges[settled]) & (clk_edges < vco_edges[-1])]
    else:
        clk_after = clk_edges[clk_edges < vco_edges[-1]][-2 * MIN_CLOCK_EDGES:]
    if len(clk_after) < MIN_CLOCK_EDGES:
        raise MeasureError("too few clk_count edges after lock")
    clk_error = ratio_error_ppm(vco_cycles, clk_after, 16.0)
    figures["lo_error_ppm"] = lo_error
    figures["clk_error_ppm"] = clk_error
    figures["divide_error_ppm"] = max(lo_error, clk_error)
    return figures, locked, track


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file with columns time vco lo clk enable")
    args = parser.parse_args(argv)
    try:
        time, columns = read_columns(args.data)
        figures, locked, _ = measure(time, columns)
    except MeasureError as error:
        print(f"lockmeas: {error}", file=sys.stderr)
        return 1
    for name in ("f_vco_ghz", "f_lo_ghz", "lo_swing_v", "lo_error_ppm", "clk_error_ppm",
                 "divide_error_ppm", "lock_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    if not locked:
        print("lockmeas: the LO phase never stays within the lock band before the record ends",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
