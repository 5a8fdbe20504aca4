#!/usr/bin/env python3
"""Supply pushing and fine-tune gain of the VCO from one record of the pushing bench."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lockmeas import MeasureError, read_columns, window_edges  # noqa: E402

COLUMNS = ("vco", "vdd", "vtune", "code")   # code is read from the band pins
WINDOW_S = 20e-9           # measured at each plateau's end
GUARD_S = 2e-9             # kept clear of the next step's edge
SMOOTH_S = 1e-9            # vtune carries tank ripple through the varactor
MIN_STEP_V = 5e-3
MIN_CYCLES = 40
LEAK_SHARE = 0.1           # largest move of one input across the other's step


# STEPS
def smoothed(time, signal, span=SMOOTH_S, points=50):
    """Moving average over span, each value placed at the centre of its span."""
    grid = np.arange(time[0], time[-1], span / points)
    if len(grid) < 4 * points:
        raise MeasureError("the record is too short to find its steps")
    values = np.convolve(np.interp(grid, time, signal), np.ones(points) / points, mode="valid")
    return grid[: len(values)] + 0.5 * (points - 1) * span / points, values


def step_time(time, signal, name):
    """Time after which the signal stays past halfway between its first and last levels."""
    grid, values = smoothed(time, signal)
    edge = max(1, len(values) // 20)
    before = np.median(values[edge:2 * edge])
    after = np.median(values[-2 * edge:-edge])
    step = after - before
    if abs(step) < MIN_STEP_V:
        raise MeasureError(f"{name} has no step of {MIN_STEP_V * 1e3:g} mV or more")

    # The last crossing, not the first, because the supply step kicks vtune through
    # the varactors by more than half of its own step.
    short = np.nonzero((values - before) * np.sign(step) <= 0.5 * abs(step))[0]
    if len(short) == 0 or short[-1] + 1 >= len(grid):
        raise MeasureError(f"{name} does not settle past half of its step")
    return grid[short[-1] + 1]


# PLATEAUS
def mean_level(time, signal, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.interp(t, time, signal)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def cycle_frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_cycles(time, vco, start, end):
    """Rising edges of the VCO inside the window."""
    edges = window_edges(time, vco, start, end, 0.0)
    if len(edges) - 1 < MIN_CYCLES:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} VCO cycles between "
                           f"{start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return edges


def measure(time, columns):
    t_supply = step_time(time, columns["vdd"], "vdd")
    t_tune = step_time(time, columns["vtune"], "vtune")
    if t_tune < t_supply + WINDOW_S + 2 * GUARD_S:
        raise MeasureError("vtune must step after the supply, with a plateau between")
    windows = {
        "before": (t_supply - GUARD_S - WINDOW_S, t_supply - GUARD_S),
        "supply": (t_tune - GUARD_S - WINDOW_S, t_tune - GUARD_S),
        "tune": (time[-1] - WINDOW_S, time[-1]),
    }
    if windows["before"][0] < time[0] or windows["tune"][0] < t_tune + GUARD_S:
        raise MeasureError("a plateau is shorter than its measuring window")

    # Levels are averaged over the same whole VCO cycles, which also holds out the
    # tank ripple that vtune carries.
    frequency, drift, vdd, vtune, code = {}, {}, {}, {}, {}
    for name, (start, end) in windows.items():
        edges = window_cycles(time, columns["vco"], start, end)
        middle = len(edges) // 2
        frequency[name] = cycle_frequency(edges)
        drift[name] = cycle_frequency(edges[middle:]) - cycle_frequency(edges[:middle + 1])
        vdd[name] = mean_level(time, columns["vdd"], edges[0], edges[-1])
        vtune[name] = mean_level(time, columns["vtune"], edges[0], edges[-1])
        code[name] = mean_level(time, columns["code"], edges[0], edges[-1])
    codes = {round(value, 3) for value in code.values()}
    if len(codes) != 1 or abs(code["before"] - round(code["before"])) > 1e-3:
        raise MeasureError(f"the band code is not one steady code: {sorted(code.values())}")

    supply_step = vdd["supply"] - vdd["before"]
    tune_step = vtune["tune"] - vtune["supply"]
    if abs(vtune["supply"] - vtune["before"]) > LEAK_SHARE * abs(tune_step):
        raise MeasureError("vtune moved with the supply step")
    if abs(vdd["tune"] - vdd["supply"]) > LEAK_SHARE * abs(supply_step):
        raise MeasureError("vdd moved with the vtune step")

    pushing = (frequency["supply"] - frequency["before"]) / supply_step * 1e-6
    tuning = (frequency["tune"] - frequency["supply"]) / tune_step * 1e-6
    if tuning == 0:
        raise MeasureError("the vtune step did not move the VCO")
    return {
        "code": round(code["before"]),
        "vdd_before_v": vdd["before"],
        "vdd_after_v": vdd["supply"],
        "vtune_before_v": vtune["supply"],
        "vtune_after_v": vtune["tune"],
        "f_vco_before_ghz": frequency["before"] * 1e-9,
        "f_vco_supply_ghz": frequency["supply"] * 1e-9,
        "f_vco_tune_ghz": frequency["tune"] * 1e-9,
        "pushing_mhz_per_v": pushing,
        "tuning_gain_mhz_per_v": tuning,
        "pushing_over_tuning": pushing / tuning,
        "settling_mhz": max(abs(value) for value in drift.values()) * 1e-6,
    }


# OUTPUT
FORMATS = {
    "code": "{:d}",
    "vdd_before_v": "{:.4f}", "vdd_after_v": "{:.4f}",
    "vtune_before_v": "{:.4f}", "vtune_after_v": "{:.4f}",
    "f_vco_before_ghz": "{:.6f}", "f_vco_supply_ghz": "{:.6f}", "f_vco_tune_ghz": "{:.6f}",
    "pushing_mhz_per_v": "{:.2f}", "tuning_gain_mhz_per_v": "{:.2f}",
    "pushing_over_tuning": "{:.3f}", "settling_mhz": "{:.3f}",
}

TABLE_HEAD = (
    "| Corner | Code | VDD before / after (V) | f_VCO before / after (GHz) | Pushing (MHz/V) "
    "| Tuning gain (MHz/V) | Pushing / tuning |\n"
    "|---|---|---|---|---|---|---|"
)


def table_row(corner, figures):
    return (f"| {corner} | {figures['code']} "
            f"| {figures['vdd_before_v']:.3f} / {figures['vdd_after_v']:.3f} "
            f"| {figures['f_vco_before_ghz']:.4f} / {figures['f_vco_supply_ghz']:.4f} "
            f"| {figures['pushing_mhz_per_v']:.1f} | {figures['tuning_gain_mhz_per_v']:.1f} "
            f"| {figures['pushing_over_tuning']:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="+",
                        help="wrdata file of the pushing bench, or CORNER=FILE with --table")
    parser.add_argument("--table", action="store_true", help="one Markdown row per CORNER=FILE")
    args = parser.parse_args(argv)
    if not args.table and len(args.records) != 1:
        parser.error("give one record, or --table with CORNER=FILE for each corner")

    try:
        if not args.table:
            figures = measure(*read_columns(args.records[0], COLUMNS))
            for name, value in figures.items():
                print(f"{name} = {FORMATS[name].format(value)}")
            return 0
        rows = []
        for item in args.records:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path:
                raise MeasureError(f"{item}: expected CORNER=FILE")
            rows.append(table_row(corner, measure(*read_columns(path, COLUMNS))))
    except MeasureError as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    print(TABLE_HEAD)
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
