#!/usr/bin/env python3
"""Pictures of the drawn cells for the README and the datasheet, in the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


# picture of each drawn cell, and its width in pixels
PICTURES = {
    "kurib_core": ("layout.png", 1600),
    "kurib_buffer": ("layout_buffer.png", 900),
    "kurib_bias": ("layout_bias.png", 1200),
    "kurib_shift": ("layout_shift.png", 600),
    "kurib": ("layout_macro.png", 1600),
}


def picture(gds, out, width):
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    layout = db.Layout(True)
    layout.read(str(gds))
    # the PCells' own device names hide the small stack cells at this scale; keep the pin names
    for cell in layout.each_cell():
        if cell.cell_index() == layout.top_cell().cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = layout.top_cell().dbbox().enlarged(0.01 * max(box_size(layout)))
    height = round(width * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(out), width, height)
    print(f"{out}: {width} x {height} px, {out.stat().st_size // 1024} kB")


def box_size(layout):
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", choices=sorted(PICTURES),
                        help="one cell (repeatable); every drawn cell by default")
    arguments = parser.parse_args()
    for cell in arguments.cell or PICTURES:
        name, width = PICTURES[cell]
        picture(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / name, width)


if __name__ == "__main__":
    main()
