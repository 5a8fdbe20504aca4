import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_lockedges  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lockedges_plot"
SCRIPT = ROOT / "scripts" / "plot_lockedges.py"


def test_rows_are_read_with_their_figures():
    rows = plot_lockedges.read_table((CASES / "good.md").read_text())
    assert rows == [(0, "fast", "low", 2.57, 1.83, 1.83),
                    (8, "tt", "high", 2.85, 2.69, 2.69),
                    (15, "slow", "low", 3.27, 3.52, 3.27)]


def test_an_edge_beyond_the_ramp_keeps_its_figure():
    rows = plot_lockedges.read_table((CASES / "good.md").read_text())
    assert rows[2][3] == 3.27


@pytest.mark.parametrize("case", ["garbled.md", "wrong_margin.md", "unknown_corner.md", "no_table.md"])
def test_garbled_tables_fail(case):
    with pytest.raises(plot_lockedges.TableError):
        plot_lockedges.read_table((CASES / case).read_text())


def test_plot_is_written(tmp_path):
    png = tmp_path / "edges.png"
    assert plot_lockedges.main([str(CASES / "good.md"), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case", ["garbled.md", "absent.md"])
def test_bad_input_fails_without_a_plot(tmp_path, case):
    png = tmp_path / "edges.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(png)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_lockedges:" in result.stderr
    assert not png.exists()
