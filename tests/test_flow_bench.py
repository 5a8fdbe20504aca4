import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def bench(*reports, log="route_clean_log.txt", drc="route_clean.rpt"):
    arguments = [sys.executable, str(ROOT / "scripts" / "flow_bench.py"),
                 "--route-log", str(CASES / log), "--route-drc", str(CASES / drc), "--reports"]
    arguments += [f"{corner}={CASES / name}" for corner, name in reports]
    return subprocess.run(arguments, capture_output=True, text=True)


def figures(output):
    return {name.strip(): value.strip() for name, _, value in
            (line.partition("=") for line in output.splitlines()) if _}


# TIMING
def test_known_report_gives_its_slack_with_sign():
    text = (CASES / "sta_slow.rpt").read_text()
    assert flow_bench.parse_slack(text, "slow") == (-0.1234, 0.25)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    files = {"slow": "sta_slow.rpt", "fast": "sta_fast.rpt"}
    result = bench(*[(corner, files[corner]) for corner in order])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == "-0.1234"
    assert values["hold_slack_ns"] == "0.0800"
    assert values["drc_violations"] == "0"
    assert values["antenna_violations"] == "0"


def test_antenna_count_is_the_worst_corner():
    result = bench(("slow", "sta_slow.rpt"), ("fast", "sta_antenna.rpt"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["antenna_violations"] == "2"


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_no_hold.rpt", "sta_untimed.rpt",
                                  "sta_unclocked.rpt", "sta_absent.rpt"])
def test_bad_timing_report_fails(name):
    result = bench(("slow", "sta_slow.rpt"), ("fast", name))
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout


# ROUTING DRC
def test_router_violations_are_counted():
    log = (CASES / "route_two_log.txt").read_text()
    report = (CASES / "route_two.rpt").read_text()
    assert flow_bench.parse_route_drc(log, report, "route") == 2


def test_clean_route_reads_zero():
    log = (CASES / "route_clean_log.txt").read_text()
    assert flow_bench.parse_route_drc(log, "", "route") == 0


@pytest.mark.parametrize("log, drc", [
    ("route_two_log.txt", "route_garbled.rpt"),
    ("route_two_log.txt", "route_clean.rpt"),
    ("route_unfinished_log.txt", "route_clean.rpt"),
    ("route_absent_log.txt", "route_clean.rpt"),
    ("route_clean_log.txt", "route_absent.rpt"),
])
def test_bad_route_report_fails(log, drc):
    result = bench(("slow", "sta_slow.rpt"), ("fast", "sta_fast.rpt"), log=log, drc=drc)
    assert result.returncode != 0
    assert "drc_violations" not in result.stdout
