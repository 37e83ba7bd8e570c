#!/usr/bin/env python3
"""Picture of the drawn core for the README, in the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "kurib_core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds} is missing; run layout/kurib_core.py first")

    layout = db.Layout(True)
    layout.read(str(args.gds))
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
    box = layout.top_cell().dbbox().enlarged(10.0)
    height = round(args.width * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(str(args.out), args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
