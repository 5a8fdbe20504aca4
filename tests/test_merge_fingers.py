import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex" / "fingers.spice"


def devices(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("X"):
            model, nets, params = merge_fingers.parse_instance(line)
            rows.setdefault((model, tuple(nets), params.get("w")), []).append(params)
    return rows


def test_fingers_merge_with_their_count_and_total_areas():
    rows = devices(merge_fingers.convert(CASE.read_text()))
    pair = rows[("sky130_fd_pr__nfet_01v8", ("out", "in", "vss", "vss"), "2")]
    assert len(pair) == 1
    assert pair[0]["m"] == "3"
    # drain area 0.5 + 1 + 1.5 and perimeter 3 + 6 + 1200, shared over three fingers
    assert float(pair[0]["ad"]) == pytest.approx(1.0)
    assert float(pair[0]["pd"]) == pytest.approx(403.0)
    assert float(pair[0]["as"]) == pytest.approx(0.5)


def test_other_sizes_and_models_stay_apart():
    rows = devices(merge_fingers.convert(CASE.read_text()))
    narrow = rows[("sky130_fd_pr__nfet_01v8", ("out", "in", "vss", "vss"), "1")]
    assert "m" not in narrow[0]
    assert ("sky130_fd_pr__pfet_01v8", ("out", "in", "vdd", "vdd"), "4") in rows


def test_shorted_dummies_go_and_wiring_stays():
    text = merge_fingers.convert(CASE.read_text())
    rows = devices(text)
    assert not any(len(set(nets)) == 1 for _, nets, _ in rows)
    assert ("sky130_fd_pr__cap_mim_m3_1", ("out", "vss"), "4.6") in rows
    assert ("sky130_fd_pr__res_high_po_0p35", ("out", "n1", "vss"), None) in rows
    assert "Cw0 out vss 1.5e-15" in text and "Cw1 in out 2.5e-17" in text
    assert text.splitlines()[1].startswith(".subckt cell vdd vss out in")
    assert text.rstrip().endswith(".ends cell")


def test_unknown_line_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw1 in out", "Lw1 in out"))
    assert merge_fingers.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_bad_number_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("pd=1.2k", "pd=1.2x"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.convert(garbled.read_text())


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "merge_fingers" in result.stderr
