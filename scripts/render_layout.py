#!/usr/bin/env python3
"""Render the top cell of a GDS file to a PNG with KLayout's layout view."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900, height=900):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}")

    # KLayout reads a garbled file without complaint, so an empty result is an error.
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise ValueError(f"{gds} has no shapes in {tops[0].name}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, args.height)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
