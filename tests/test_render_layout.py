import subprocess
import sys
from pathlib import Path

import klayout.db as db
import matplotlib.image
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "render_layout.py"


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(68, 20)
    for x0, y0, x1, y1 in boxes:
        top.shapes(metal).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def drawn_fraction(image, x0, x1, y0, y1):
    # Fractions of the width and height, y measured from the bottom of the layout.
    height, width = image.shape[:2]
    rows = slice(int((1 - y1) * height), int((1 - y0) * height))
    cols = slice(int(x0 * width), int(x1 * width))
    patch = image[rows, cols, :3]
    return float(np.mean(np.any(patch < 0.9, axis=2)))


def test_shapes_land_where_drawn(tmp_path):
    # A large block at the left over the full height and a small one at the lower right.
    gds = tmp_path / "case.gds"
    png = tmp_path / "case.png"
    write_gds(gds, [(0, 0, 10, 10), (30, 0, 40, 4)])
    result = run(gds, png, "--width", "400", "--height", "100")
    assert result.returncode == 0, result.stderr
    image = matplotlib.image.imread(png)
    assert image.shape[:2] == (100, 400)
    assert drawn_fraction(image, 0.05, 0.2, 0.3, 0.7) > 0.05
    assert drawn_fraction(image, 0.4, 0.6, 0.3, 0.7) < 0.005
    assert drawn_fraction(image, 0.8, 0.95, 0.1, 0.3) > 0.05
    assert drawn_fraction(image, 0.8, 0.95, 0.7, 0.9) < 0.005


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a stream file\n")
    result = run(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.png").exists()


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    write_gds(gds, [])
    result = run(gds, tmp_path / "empty.png")
    assert result.returncode != 0
