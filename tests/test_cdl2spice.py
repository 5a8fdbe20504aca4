import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cdl2spice.py"
CASES = ROOT / "tests" / "cases"


def convert(source, tmp_path):
    target = tmp_path / "ctrl.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result.returncode, target.read_text() if target.exists() else "", result.stderr


def test_ports_follow_the_macro_order(tmp_path):
    code, text, _ = convert(CASES / "ctrl_sorted.cdl", tmp_path)
    assert code == 0
    head = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert head[:8] == [".subckt", "ocalock_ctrl", "vdd", "vss", "enable", "rst_n", "clk_ref", "clk_count"]
    assert head.index("band_ovr_3") < head.index("band_ovr_0")
    assert head.index("lo_mhz_11") < head.index("lo_mhz_10") < head.index("lo_mhz_9")
    assert head[-2:] == ["tune_mid", "ready"]


def test_continuation_lines_are_joined(tmp_path):
    _, text, _ = convert(CASES / "ctrl_sorted.cdl", tmp_path)
    assert "X_2_ clk_ref enable vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2_0" in text
    assert text.rstrip().endswith(".ends ocalock_ctrl")


@pytest.mark.parametrize("case, message", [
    ("ctrl_missing_port.cdl", "missing ['tune_mid']"),
    ("ctrl_stray_card.cdl", "unexpected card"),
    ("absent.cdl", "No such file"),
])
def test_bad_input_fails(tmp_path, case, message):
    code, text, stderr = convert(CASES / case, tmp_path)
    assert code != 0 and text == "" and message in stderr
