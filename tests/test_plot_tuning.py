import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import plot_tuning  # noqa: E402
from test_model_bench import KNOWN, VDD  # noqa: E402

SCRIPT = ROOT / "scripts" / "plot_tuning.py"


def curves(tmp_path):
    path = tmp_path / "tuning_tt.csv"
    model_bench.write_curves(path, KNOWN, VDD)
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_curves_read_back_as_the_model(tmp_path):
    levels, frequencies = plot_tuning.read_curves(curves(tmp_path))
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(1.6)
    assert len(levels) == 71 and frequencies.shape == (71, 16)
    assert frequencies[0, 0] == pytest.approx(model_bench.model_hz(KNOWN, 0, 0.2, VDD) * 1e-9, rel=1e-6)
    assert frequencies[-1, 15] == pytest.approx(model_bench.model_hz(KNOWN, 15, 1.6, VDD) * 1e-9, rel=1e-6)
    # a higher code and a higher vctl both raise the frequency
    assert frequencies[0, 1] > frequencies[0, 0] and frequencies[-1, 0] > frequencies[0, 0]


def test_png_is_drawn(tmp_path):
    out = tmp_path / "tuning.png"
    result = run(curves(tmp_path), out, "--title", "tt")
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size > 5000


def test_missing_csv_fails(tmp_path):
    result = run(tmp_path / "absent.csv", tmp_path / "out.png")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("damage", ["header", "text", "short_row", "falling_vctl"])
def test_garbled_csv_fails(tmp_path, damage):
    path = curves(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("code15_ghz", "code16_ghz")
    elif damage == "text":
        lines[5] = lines[5].replace(lines[5].split(",")[3], "abc")
    elif damage == "short_row":
        lines[5] = ",".join(lines[5].split(",")[:-1])
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    result = run(path, tmp_path / "out.png")
    assert result.returncode != 0 and "plot_tuning:" in result.stderr
