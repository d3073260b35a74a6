#!/usr/bin/env python3
"""Draws a GDS into a small PNG for the datasheet: plot_layout.py CELL.gds OUT.png [pixels].
The longer side gets the pixels (default 600); texts stay in the top cell only, where they
name the ports; colours are the kit's KLayout layer properties."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py CELL.gds OUT.png [pixels]")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    pixels = int(sys.argv[3]) if len(sys.argv) == 4 else 600
    if not gds.is_file():
        sys.exit(f"no layout {gds}")
    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not colours.is_file():
        sys.exit(f"no layer properties at {colours}: set PDK_ROOT")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                shapes = cell.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    view.show_layout(layout, True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    box = top.dbbox()
    scale = pixels / max(box.width(), box.height())
    view.save_image(str(png), max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"no image written to {png}")


if __name__ == "__main__":
    main()
