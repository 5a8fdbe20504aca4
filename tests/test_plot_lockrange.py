import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_lockrange.py"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_lockrange  # noqa: E402

F_VCO = 4.9e9


def record(path, *, drifting=None, drift_ppm=0.0, stop=184e-9, step=4e-12):
    """VCO at 4.9 GHz and an LO on half of it; each case steps the LO phase by 0.1 cycle
    and settles in 2 ns, and the drifting case keeps a frequency error through its window."""
    time = np.arange(0.0, stop, step)
    offset = np.zeros_like(time)
    for name, start, window in plot_lockrange.CASES:
        since = np.clip(time - start * 1e-9, 0.0, None)
        offset += np.where(time > start * 1e-9, 0.1 * (1 - np.exp(-since / 2e-9)), 0.0)
        if name == drifting:
            inside = np.clip(time - window * 1e-9, 0.0, plot_lockrange.WINDOW_NS * 1e-9)
            offset += inside * drift_ppm * 1e-6 * F_VCO / 2
    vco = 0.6 * np.sin(2 * np.pi * F_VCO * time)
    lo = 0.7 * np.sin(2 * np.pi * (F_VCO / 2 * time + offset))
    with open(path, "w") as handle:
        handle.write("time vco lo\n")
        np.savetxt(handle, np.column_stack([time, vco, lo]), fmt="%.9e")
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("drifting", ["c0_high", "c15_low"])
def test_drift_found_in_its_case(tmp_path, drifting):
    png = tmp_path / "tracks.png"
    code, figures, _ = run(record(tmp_path / "r.txt", drifting=drifting, drift_ppm=300), png)
    assert code == 0
    assert png.stat().st_size > 1000
    assert figures[f"{drifting}_drift_ppm"] == pytest.approx(300, rel=0.1)
    assert figures["worst_drift_ppm"] == pytest.approx(300, rel=0.1)
    others = [value for name, value in figures.items() if name.endswith("_drift_ppm")
              and name not in (f"{drifting}_drift_ppm", "worst_drift_ppm")]
    assert len(others) == 5 and max(others) < 30


def test_settled_cases_read_low(tmp_path):
    code, figures, _ = run(record(tmp_path / "r.txt"), tmp_path / "tracks.png")
    assert code == 0
    assert figures["worst_drift_ppm"] < 30


def test_short_record_fails(tmp_path):
    code, _, error = run(record(tmp_path / "r.txt", stop=120e-9), tmp_path / "tracks.png")
    assert code == 1
    assert "c8_low" in error or "too few" in error


def test_missing_and_garbled_records_fail(tmp_path):
    assert run(tmp_path / "none.txt", tmp_path / "a.png")[0] == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vco lo\n" + "0 1 nan\n" * 300)
    assert run(garbled, tmp_path / "b.png")[0] == 1


def test_cases_follow_the_bench():
    deck = (ROOT / "bench" / "lockrange.sp").read_text()
    windows = [float(value) for _, value in sorted(re.findall(r"let start\[(\d)\] = ([\d.]+)n", deck))]
    assert windows == [window for _, _, window in plot_lockrange.CASES]
    sources = [line for line in deck.splitlines() if line.startswith(("vb", "vctl", "+"))]
    steps = {float(value) for line in sources for value in re.findall(r"([\d.]+)n\b", line)}
    for name, start, _ in plot_lockrange.CASES[1:]:
        assert start in steps, name
