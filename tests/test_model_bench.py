import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockmeas  # noqa: E402
import model_bench  # noqa: E402
from supply_bench import BenchError  # noqa: E402

VDD = 1.8
KNOWN = {
    "inductance_nh": 1.0,
    "c0_ff": 800.0,
    "cvar_low_ff": 150.0,
    "cvar_held_ff": 60.0,
    "cvar_high_ff": 0.0,
    "vctl_low_v": 0.2,
    "vctl_held_v": 0.945,
    "vctl_high_v": 1.6,
    "unit0_ff": 10.0,
    "unit1_ff": 20.5,
    "unit2_ff": 41.0,
    "unit3_ff": 83.0,
}


KNOWN_ILFD = {
    "ilfd_inductance_nh": 4.0,
    "ilfd_c0_ff": 805.0,
    "ilfd_copy_low_ff": 148.0,
    "ilfd_copy_held_ff": 61.0,
    "ilfd_copy_high_ff": 0.0,
    "ilfd_unit_ff": 10.2,
    "ilfd_q": 10.0,
    "injection_ratio": 0.8,
}


def synthetic_points(parameters=KNOWN):
    return {(code, tune): (model_bench.model_hz(parameters, code, parameters[f"vctl_{tune}_v"], VDD),
                           parameters[f"vctl_{tune}_v"])
            for code in model_bench.CODES for tune in model_bench.TUNES}


def full_parameters(fitted, ilfd=KNOWN_ILFD):
    parameters = dict(fitted)
    parameters.update(model_bench.RECORDED["tt"])
    parameters.update(model_bench.RECORDED_ANY_CORNER)
    parameters.update(ilfd)
    return parameters


def synthetic_ilfd_points(parameters):
    return {(code, tune): (model_bench.ilfd_hz(parameters, code, parameters[f"vctl_{tune}_v"], VDD),
                           parameters[f"vctl_{tune}_v"])
            for code in model_bench.ILFD_CODES for tune in model_bench.TUNES}


# FREQUENCY AND CAPACITANCE
def test_tank_equation_known_answer():
    # 1 nH and 1.05499 pF resonate at 4.9 GHz
    assert model_bench.capacitance_ff(4.9e9, 1.0) == pytest.approx(1054.99, rel=1e-5)
    assert model_bench.frequency_hz(1054.99, 1.0) == pytest.approx(4.9e9, rel=1e-5)
    assert model_bench.frequency_hz(1054.99, 4.0) == pytest.approx(2.45e9, rel=1e-5)


def test_code_zero_has_every_unit_on():
    assert model_bench.bank_ff(KNOWN, 0) == pytest.approx(154.5)
    assert model_bench.bank_ff(KNOWN, 15) == 0.0
    assert model_bench.bank_ff(KNOWN, 1) == pytest.approx(144.5)
    assert model_bench.bank_ff(KNOWN, 8) == pytest.approx(71.5)
    low = model_bench.model_hz(KNOWN, 0, 0.2, VDD)
    assert all(model_bench.model_hz(KNOWN, code, 0.2, VDD) > low for code in range(1, 16))


def test_varactor_through_its_three_levels_and_flat_outside():
    assert model_bench.varactor_ff(KNOWN, 0.2, VDD) == pytest.approx(150.0)
    assert model_bench.varactor_ff(KNOWN, 0.945, VDD) == pytest.approx(60.0)
    assert model_bench.varactor_ff(KNOWN, 1.6, VDD) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.varactor_ff(KNOWN, 0.0, VDD) == pytest.approx(150.0)
    assert model_bench.varactor_ff(KNOWN, 1.8, VDD) == pytest.approx(0.0, abs=1e-9)
    # a straight line through three levels stays a straight line
    straight = dict(KNOWN, cvar_held_ff=150.0 * (1.6 - 0.945) / 1.4)
    assert model_bench.varactor_ff(straight, 0.9, VDD) == pytest.approx(150.0 * 0.7 / 1.4)


# FIT
def test_fit_recovers_known_capacitances():
    fitted = model_bench.fit(synthetic_points(), VDD)
    for name in ("c0_ff", "cvar_low_ff", "cvar_held_ff", "unit0_ff", "unit1_ff", "unit2_ff", "unit3_ff"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-9, abs=1e-9), name
    error, _ = model_bench.compare(full_parameters(fitted), synthetic_points(), VDD)
    assert error < 1e-9


def test_fit_uses_only_its_six_codes():
    points = synthetic_points()
    points[(3, "held")] = (points[(3, "held")][0] * 1.004, 0.945)
    fitted = model_bench.fit(points, VDD)
    assert fitted["unit1_ff"] == pytest.approx(KNOWN["unit1_ff"], rel=1e-9)
    error, where = model_bench.compare(full_parameters(fitted), points, VDD)
    assert error == pytest.approx(0.4 / 1.004, rel=1e-3)
    assert where == (3, "held")


def test_wrong_inductance_or_swapped_bits_are_caught():
    # points made with 2 nH, fitted with the coil's 1 nH: capacitances double
    doubled = synthetic_points(dict(KNOWN, inductance_nh=2.0))
    fitted = model_bench.fit(doubled, VDD)
    assert fitted["unit3_ff"] == pytest.approx(2 * KNOWN["unit3_ff"], rel=1e-9)
    # bits read the wrong way round give negative units
    swapped = {(15 - code, tune): value for (code, tune), value in synthetic_points().items()}
    with pytest.raises(BenchError, match="not positive"):
        model_bench.fit(swapped, VDD)


def test_fit_needs_every_fit_point():
    points = synthetic_points()
    del points[(4, "low")]
    with pytest.raises(BenchError, match="code 4"):
        model_bench.fit(points, VDD)


# COVERAGE
def test_overlap_and_ends_known_answer():
    parameters = full_parameters(model_bench.fit(synthetic_points(), VDD))
    low, high, overlaps = model_bench.coverage(parameters, VDD)
    assert low[0] == pytest.approx(model_bench.frequency_hz(800 + 154.5 + 150), rel=1e-9)
    assert high[15] == pytest.approx(model_bench.frequency_hz(800), rel=1e-9)
    spans = [h - l for l, h in zip(low, high)]
    expected_7 = (high[7] - low[8]) / min(spans[7], spans[8]) * 100
    assert overlaps[7] == pytest.approx(expected_7)
    assert 0 < min(overlaps) < 100


def test_gap_between_codes_reads_negative():
    wide = dict(KNOWN, unit0_ff=200.0, unit1_ff=400.0, unit2_ff=800.0, unit3_ff=1600.0)
    parameters = full_parameters(wide)
    _, _, overlaps = model_bench.coverage(parameters, VDD)
    assert min(overlaps) < 0


# DIVIDER
EDGES = ROOT / "tests" / "cases" / "model" / "lock_edges.md"


def test_ilfd_tank_known_answer():
    parameters = full_parameters(KNOWN)
    # 4 nH and 1.05499 pF resonate at 4.9 GHz / 2; code 0 adds 15 units and the copy
    at_code_15 = dict(parameters, ilfd_c0_ff=1054.99)
    assert model_bench.ilfd_hz(at_code_15, 15, 1.6, VDD) == pytest.approx(2.45e9, rel=1e-5)
    assert model_bench.ilfd_hz(parameters, 0, 0.2, VDD) == pytest.approx(
        model_bench.frequency_hz(805.0 + 15 * 10.2 + 148.0, 4.0), rel=1e-9)
    assert model_bench.ilfd_hz(parameters, 8, 0.945, VDD) == pytest.approx(
        model_bench.frequency_hz(805.0 + 7 * 10.2 + 61.0, 4.0), rel=1e-9)
    assert model_bench.ilfd_hz(parameters, 8, 0.2, VDD) < model_bench.ilfd_hz(parameters, 8, 1.6, VDD)


def test_ilfd_fit_recovers_known_capacitances():
    parameters = full_parameters(KNOWN)
    points = synthetic_ilfd_points(parameters)
    fitted = model_bench.fit_ilfd(points)
    for name in ("ilfd_c0_ff", "ilfd_copy_low_ff", "ilfd_copy_held_ff", "ilfd_unit_ff"):
        assert fitted[name] == pytest.approx(KNOWN_ILFD[name], rel=1e-9, abs=1e-9), name
    error, _ = model_bench.compare_ilfd(dict(parameters, **fitted), points, VDD)
    assert error < 1e-9


def test_ilfd_fit_residual_and_swapped_codes():
    parameters = full_parameters(KNOWN)
    points = synthetic_ilfd_points(parameters)
    points[(8, "low")] = (points[(8, "low")][0] * 1.003, 0.2)
    fitted = model_bench.fit_ilfd(points)
    error, where = model_bench.compare_ilfd(dict(parameters, **fitted), points, VDD)
    assert 0.1 < error < 0.3 and where == (8, "low")
    swapped = {({0: 15, 15: 0}.get(code, code), tune): value
               for (code, tune), value in synthetic_ilfd_points(parameters).items()}
    with pytest.raises(BenchError, match="not positive"):
        model_bench.fit_ilfd(swapped)
    del points[(15, "high")]
    with pytest.raises(BenchError, match="high tune point of the ILFD at code 15"):
        model_bench.fit_ilfd(points)


def test_lock_range_follows_the_tail_injection_relation():
    # (1/2Q)(2/pi)(Iinj/Iosc) with Q = 10 and Iinj/Iosc = 0.5 is 1/(20 pi)
    parameters = dict(full_parameters(KNOWN), injection_ratio=0.5)
    assert model_bench.lock_half_width(parameters) == pytest.approx(1 / (20 * math.pi), rel=1e-12)
    assert model_bench.lock_half_width(dict(parameters, ilfd_q=5.0)) == pytest.approx(1 / (10 * math.pi))


def with_ilfd_at(parameters, code, vctl, ratio):
    """The ILFD's fixed capacitance set so that it runs at ratio times half the VCO."""
    half = model_bench.model_hz(parameters, code, vctl, VDD) / 2 * ratio
    total = model_bench.capacitance_ff(half, parameters["ilfd_inductance_nh"])
    rest = parameters["ilfd_unit_ff"] * (15 - code) + model_bench.copy_ff(parameters, vctl, VDD)
    return dict(parameters, ilfd_c0_ff=total - rest)


def test_model_edges_known_answer_and_sign():
    # Iinj/Iosc = 0.02 pi Q gives a lock range of 2% each side
    parameters = dict(with_ilfd_at(full_parameters(KNOWN), 8, 0.2, 1.0), injection_ratio=0.02 * math.pi * 10)
    low, high = model_bench.model_edges(parameters, 8, 0.2, VDD)
    assert low == pytest.approx((1 - 1 / 1.02) * 100, rel=1e-6)
    assert high == pytest.approx((1 / 0.98 - 1) * 100, rel=1e-6)
    # an ILFD that runs high has further to fall and less room above
    above = dict(parameters, ilfd_c0_ff=parameters["ilfd_c0_ff"] - 10.0)
    low_above, high_above = model_bench.model_edges(above, 8, 0.2, VDD)
    assert low_above > low + 0.3 and high_above < high - 0.3
    assert low_above - low == pytest.approx(high - high_above, rel=0.05)


def test_divider_holds_inside_its_lock_range_only():
    # a lock range of 2% each side of the ILFD's own frequency
    parameters = dict(full_parameters(KNOWN), injection_ratio=0.02 * math.pi * 10)
    for ilfd, locked in ((1.0, True), (1 / 1.0199, True), (1 / 1.0201, False), (1 / 0.9801, True),
                         (1 / 0.9799, False)):
        assert model_bench.divider_locked(with_ilfd_at(parameters, 8, 0.9, ilfd), 8, 0.9, VDD) == locked, ilfd


def test_injection_fit_recovers_its_ratio():
    parameters = full_parameters(KNOWN)
    vdd_edges = {}
    for code in model_bench.EDGE_CODES:
        for end in model_bench.ENDS:
            vdd_edges[(code, end)] = model_bench.model_edges(parameters, code, model_bench.end_level(end, VDD), VDD)
    assert model_bench.fit_injection(parameters, vdd_edges, VDD) == pytest.approx(0.8, rel=1e-4)
    wider = {key: (low + 0.5, high + 0.5) for key, (low, high) in vdd_edges.items()}
    ratio = model_bench.fit_injection(parameters, wider, VDD)
    assert model_bench.lock_half_width(dict(parameters, injection_ratio=ratio)) == pytest.approx(
        model_bench.lock_half_width(parameters) + 0.005, abs=3e-4)


def test_lock_edge_table_is_read_by_corner():
    edges = model_bench.read_lock_edges(EDGES, "tt")
    assert edges[(0, "low")] == (2.86, 2.27)
    assert edges[(15, "high")] == (2.81, 2.89)
    assert len(edges) == 6
    with pytest.raises(BenchError, match="no lock edge at slow"):
        model_bench.read_lock_edges(EDGES, "slow")
    assert model_bench.edges_source(EDGES) == "make lockedges on commit 0123abc"


def test_bad_lock_edge_tables_fail(tmp_path):
    text = EDGES.read_text()
    cases = {
        "bound": (text.replace("| 3.10 | 2.57 |", "| >3.10 | 2.57 |"), "only a bound"),
        "garbled": (text.replace("| 3.10 | 2.57 |", "| 3.1O | 2.57 |"), "not numeric"),
        "twice": (text + "| 8 | tt | low | 3.04 | 2.40 | 2.40 |\n", "twice"),
        "short": (text.replace("| 8 | tt | low | 3.04 | 2.40 | 2.40 |\n", ""), "no lock edge"),
        "cells": (text.replace("| 8 | tt | low | 3.04 | 2.40 | 2.40 |", "| 8 | tt | low | 3.04 | 2.40 |"),
                  "not understood"),
    }
    for name, (body, message) in cases.items():
        path = tmp_path / f"{name}.md"
        path.write_text(body)
        with pytest.raises(BenchError, match=message):
            model_bench.read_lock_edges(path, "tt")
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_lock_edges(tmp_path / "absent.md", "tt")
    unnamed = tmp_path / "unnamed.md"
    unnamed.write_text(text.split("\n", 1)[1])
    with pytest.raises(BenchError, match="does not name"):
        model_bench.edges_source(unnamed)


# MEASUREMENT
def sine_record(f_first, f_second, t_step, stop=14.6e-9, step=2e-12, amplitude=0.6):
    time = np.arange(0.0, stop, step)
    phase = np.where(time < t_step, f_first * time, f_first * t_step + f_second * (time - t_step))
    code = np.where(time < t_step, 4.0, 5.0)
    return time, {"vd": amplitude * np.sin(2 * np.pi * phase + 0.3), "vctl": np.full_like(time, 0.2),
                  "code": code}


def test_window_frequency_known_answer():
    time, columns = sine_record(4.8e9, 4.8e9, 1.0)
    f_hz, first, last = model_bench.window_frequency(time, columns["vd"], 0.0, 14.6e-9)
    assert f_hz == pytest.approx(4.8e9, rel=2e-5)
    assert last - first == pytest.approx(20 / 4.8e9, rel=1e-4)


def test_each_code_is_measured_in_its_own_run():
    time, columns = sine_record(4.80e9, 4.85e9, 7.2e-9, stop=13.8e-9)
    points = model_bench.measure_record(time, columns)
    assert sorted(points) == [4, 5]
    assert points[4][0] == pytest.approx(4.80e9, rel=2e-5)
    assert points[5][0] == pytest.approx(4.85e9, rel=2e-5)
    assert points[5][1] == pytest.approx(0.2)


def test_short_code_levels_are_edges():
    time = np.arange(0.0, 10e-9, 2e-12)
    code = np.where(time < 5e-9, 7.0, 8.0)
    code[(time > 5e-9) & (time < 5.05e-9)] = 6.0
    runs = model_bench.steady_runs(time, code)
    assert [run[0] for run in runs] == [7, 8]


def test_no_oscillation_or_short_run_fails():
    time, columns = sine_record(4.8e9, 4.8e9, 7.2e-9, stop=13.8e-9, amplitude=0.01)
    with pytest.raises(lockmeas.MeasureError, match="no oscillation"):
        model_bench.measure_record(time, columns)
    time, columns = sine_record(4.8e9, 4.8e9, 11.0e-9)
    with pytest.raises(lockmeas.MeasureError, match="cycles|settling"):
        model_bench.measure_record(time, columns)


def test_missing_or_repeated_code_fails():
    with pytest.raises(lockmeas.MeasureError, match="no point at codes \\[15\\]"):
        model_bench.merge_records([("a", {code: (4.8e9, 0.2) for code in range(15)})])
    with pytest.raises(lockmeas.MeasureError, match="twice"):
        model_bench.merge_records([("a", {0: (4.8e9, 0.2)}), ("b", {0: (4.8e9, 0.2)})])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "points_0_0.txt"
    path.write_text("time vd vctl code\n" + "0 1 x 0\n" * 200)
    with pytest.raises(lockmeas.MeasureError, match="not numeric"):
        model_bench.read_record(path)
    with pytest.raises(lockmeas.MeasureError, match="cannot read"):
        model_bench.read_record(tmp_path / "absent.txt")


# SEARCH
def search_text(rows):
    return "\n".join(f"search {t} {b} {us} {lo} {hi} {lock} {lock}" for t, b, us, lo, hi, lock in rows) + "\n"


def test_search_margin_known_answer_in_both_orders():
    # band edges 4.86 and 4.90 GHz give an LO span of 2430 to 2450 MHz
    rows = [(2440, 8, 13.3, 4.86, 4.90, 1), (2447, 9, 13.4, 4.86, 4.90, 1)]
    for ordered in (rows, rows[::-1]):
        results = model_bench.parse_search(search_text(ordered), targets=(2440, 2447))
        search_us, slowest, margin, tightest = model_bench.search_figures(results)
        assert search_us == pytest.approx(13.4) and slowest == 2447
        assert margin == pytest.approx(15.0) and tightest == 2447


def test_target_outside_its_band_reads_negative():
    results = model_bench.parse_search(search_text([(2455, 8, 13.3, 4.86, 4.90, 1)]), targets=(2455,))
    assert model_bench.search_figures(results)[2] == pytest.approx(-25.0)


def test_missing_or_garbled_search_lines_fail():
    with pytest.raises(BenchError, match="no result"):
        model_bench.parse_search(search_text([(2400, 0, 13.3, 4.7, 4.9, 1)]), targets=(2400, 2401))
    with pytest.raises(BenchError, match="not understood"):
        model_bench.parse_search("search 2400 0 13.3 nan?\n", targets=(2400,))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_in_icarus_matches_the_fit(tmp_path):
    parameters = full_parameters(model_bench.fit(synthetic_points(), VDD))
    params_path = tmp_path / "params.txt"
    model_bench.write_parameters(params_path, parameters, "tt", VDD, 27)
    targets = (2400, 2441, 2483)
    results = model_bench.run_search(tmp_path, params_path, VDD, targets=targets)
    for target in targets:
        band, search_us, f_low, f_high, locked_low, locked_high = results[target]
        assert locked_low and locked_high and 13.0 < search_us < 14.0
        assert f_low * 1e9 == pytest.approx(model_bench.model_hz(parameters, band, 0.2, VDD), rel=1e-7)
        assert f_high * 1e9 == pytest.approx(model_bench.model_hz(parameters, band, 1.6, VDD), rel=1e-7)
        assert f_low * 500 <= target <= f_high * 500


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_refuses_a_bad_parameter_file(tmp_path):
    parameters = full_parameters(model_bench.fit(synthetic_points(), VDD))
    good = tmp_path / "params.txt"
    model_bench.write_parameters(good, parameters, "tt", VDD, 27)
    text = good.read_text()
    cases = {
        "missing": text.replace("unit2_ff", "# unit2_ff"),
        "unknown": text + "unit4_ff 3\n",
        "garbled": text.replace("lock_ns 24.8", "lock_ns 24.8 ns"),
        "no injection": text.replace("injection_ratio 0.8", "injection_ratio 0"),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(BenchError, match="Icarus failed"):
            model_bench.run_search(tmp_path, path, VDD, targets=(2440,))
    with pytest.raises(BenchError, match="Icarus failed"):
        model_bench.run_search(tmp_path, tmp_path / "absent.txt", VDD, targets=(2440,))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_in_icarus_loses_lock_where_the_equation_does(tmp_path):
    # The ILFD centred on half the VCO at the low end of code 8, with a lock
    # range too narrow for the high end, where the copy leaves it behind.
    parameters = full_parameters(model_bench.fit(synthetic_points(), VDD))
    parameters = with_ilfd_at(parameters, 8, 0.2, 1.0)
    parameters["ilfd_copy_low_ff"] = 120.0
    parameters["injection_ratio"] = 0.3
    params_path = tmp_path / "params.txt"
    model_bench.write_parameters(params_path, parameters, "tt", VDD, 27)
    targets = tuple(range(2400, 2484, 6))
    results = model_bench.run_search(tmp_path, params_path, VDD, targets=targets)
    flags = set()
    for band, _, _, _, locked_low, locked_high in results.values():
        for end, locked in zip(model_bench.ENDS, (locked_low, locked_high)):
            assert locked == model_bench.divider_locked(parameters, band, model_bench.end_level(end, VDD), VDD), \
                (band, end)
            flags.add(locked)
    assert flags == {True, False}


# COMMAND
def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
    assert "freq_error_pct" not in result.stdout


def test_parameter_file_names_its_generator(tmp_path):
    parameters = full_parameters(model_bench.fit(synthetic_points(), VDD))
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, parameters, "tt", VDD, 27)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/model_bench.py")
    names = [line.split()[0] for line in lines[1:]]
    assert names == list(model_bench.PARAMETER_ORDER)
    assert math.isclose(float(lines[1 + names.index("unit3_ff")].split()[1]), 83.0, rel_tol=1e-5)
