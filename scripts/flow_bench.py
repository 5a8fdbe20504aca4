#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "ocalock_ctrl" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "scripts" / "flow_sta.tcl"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# PARSING
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def parse_slack(text, name):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    slack = {}
    for kind, value in re.findall(rf"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in slack:
            raise ReportError(f"{name}: worst {kind} slack given twice")
        if not re.fullmatch(NUMBER, value):
            raise ReportError(f"{name}: worst {kind} slack '{value}' is not a number")
        slack[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"{name}: no worst {kind} slack")
        # OpenSTA gives 1e30 when no path is constrained.
        if abs(slack[kind]) >= 1e6:
            raise ReportError(f"{name}: worst {kind} slack {slack[kind]:g} means no path was timed")
    return slack["max"], slack["min"]


def parse_setup_check(text, name):
    """Warnings of check_setup, which must be none."""
    found = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
    if found:
        raise ReportError(f"{name}: " + "; ".join(found))


def parse_antennas(text, name):
    found = re.findall(rf"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise ReportError(f"{name}: no single antenna count")
    return int(found[0])


def parse_route_drc(log_text, report_text, name):
    """Violations left by the detailed router: its last count, which must agree with its report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text, re.M)
    if not counts or not counts[-1].isdigit():
        raise ReportError(f"{name}: no violation count in the routing log")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.M):
        raise ReportError(f"{name}: the routing log does not reach the end of detailed routing")
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    entry = (r"violation type: \S.*", r"srcs:.*", rf"bbox = \( {NUMBER}, {NUMBER} \) - \( {NUMBER}, {NUMBER} \) on Layer \S+")
    for number, line in enumerate(lines):
        if not re.fullmatch(entry[number % 3], line):
            raise ReportError(f"{name}: unread line in the DRC report: {line!r}")
    if len(lines) % 3:
        raise ReportError(f"{name}: the DRC report ends inside an entry")
    listed = len(lines) // 3
    if listed != int(counts[-1]):
        raise ReportError(f"{name}: the log counts {counts[-1]} violations and the report lists {listed}")
    return listed


def worst(values):
    """The smallest value and its corner."""
    if not values:
        raise ReportError("no corner was read")
    corner = min(values, key=values.get)
    return values[corner], corner


# FLOW
def run_flow():
    """Brings the routed design up to date; returns True if make reused it."""
    current = subprocess.run(["make", "-q", "flow"], cwd=ROOT).returncode == 0
    if current:
        return True
    result = subprocess.run(["make", "flow"], cwd=ROOT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed (make flow exited {result.returncode})")
    return False


def run_sta(corner, out):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ,
               FLOW_RESULTS=str(WORK / "results" / STAGE),
               FLOW_SDC=str(SDC),
               FLOW_LIBERTY=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{LIBERTY[corner]}")
    report = out / f"sta_{corner}.rpt"
    with open(report, "w") as handle:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                 str(STA_SCRIPT)],
                                cwd=out, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"{report}: openroad exited {result.returncode}")
    return report


def measure(reports, route_log, route_drc):
    setup, hold, antennas = {}, {}, {}
    for corner, path in reports.items():
        text = read_report(path)
        parse_setup_check(text, path)
        setup[corner], hold[corner] = parse_slack(text, path)
        antennas[corner] = parse_antennas(text, path)
    drc = parse_route_drc(read_report(route_log), read_report(route_drc), route_log)
    return {
        "setup": worst(setup),
        "hold": worst(hold),
        "drc_violations": drc,
        "antenna_violations": max(antennas.values()),
    }


def main():
    parser = argparse.ArgumentParser(description="Routed ocalock_ctrl: worst slack at the slow and fast corners, DRC and antennas.")
    parser.add_argument("--reports", nargs="*", metavar="CORNER=FILE",
                        help="read these timing reports instead of running the flow")
    parser.add_argument("--route-log", type=Path)
    parser.add_argument("--route-drc", type=Path)
    args = parser.parse_args()

    try:
        if args.reports is None:
            reused = run_flow()
            print("flow: " + ("reused the routed design of build/flow" if reused else "ran the flow in build/flow"))
            out = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench"))
            out.mkdir(parents=True, exist_ok=True)
            reports = {corner: run_sta(corner, out) for corner in LIBERTY}
            route_log = WORK / "logs" / STAGE / "5_2_route.log"
            route_drc = WORK / "reports" / STAGE / "5_route_drc.rpt"
        else:
            reports = {}
            for item in args.reports:
                corner, _, path = item.partition("=")
                if not path:
                    parser.error(f"--reports takes CORNER=FILE, not {item!r}")
                reports[corner] = Path(path)
            route_log, route_drc = args.route_log, args.route_drc
            if route_log is None or route_drc is None:
                parser.error("--reports needs --route-log and --route-drc")
        figures = measure(reports, route_log, route_drc)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = figures["setup"]
    hold, hold_corner = figures["hold"]
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
