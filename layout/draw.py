"""Drawing helpers shared by the layout scripts: shapes on the kit's layers, its PCells, ties and pins."""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "EXTBlock": 111, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, TEXT = 2, 25
GRID = 0.005

# GDS property that names a matched device's group and member on its reference ("GROUP MEMBER"),
# which kurib.rules reads for the common-centroid measure
MATCH_PROPERTY = 1


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=LAYERS[layer], datatype=datatype))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with square cuts, centred, at the minimum pitch."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def place(parent, child, x, y, rotation=0.0, x_reflection=False):
    reference = gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    parent.add(reference)
    return reference


def matched(reference, group, member):
    """Name the matched group and member that a placed device belongs to."""
    reference.set_gds_property(MATCH_PROPERTY, f"{group} {member}")
    return reference


def pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1, datatype=PIN)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYERS[layer], texttype=TEXT))


def kit_devices(library, prefix, devices):
    """Make every PCell through the klayout module, write them to GDS and read them back into gdstk.

    devices lists (name, pcell, parameters); each comes back as a gdstk cell named prefix_name.
    """
    import klayout.db as pya

    # the kit's PCell code imports pya, which the standalone module does not provide
    sys.modules["pya"] = pya
    python = KIT / "libs.tech" / "klayout" / "python"
    sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, pcell, parameters in devices:
        proxy = layout.create_cell(pcell, "SG13_dev", parameters)
        if proxy is None:
            raise SystemExit(f"kit PCell {pcell} {parameters} was not made")
        # a static copy under our own name, because the GDS writer names PCell variants alike
        layout.create_cell(f"{prefix}_{name}").copy_tree(proxy)
        layout.delete_cell(proxy.cell_index())

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "devices.gds")
        layout.write(path, options)
        made_cells = gdstk.read_gds(path)

    made = {}
    for cell in made_cells.cells:
        made[cell.name.removeprefix(f"{prefix}_")] = cell
        library.add(cell)
    missing = {name for name, _, _ in devices} - set(made)
    if missing:
        raise SystemExit(f"kit PCells missing from the device GDS: {sorted(missing)}")
    return made


def tie(cell, x0, y0, x1, y1, well=False):
    """Plain contact strip: p+ to the substrate, or n+ inside an NWell (no pSD), contacts every 0.36 um.

    The contact pitch keeps Activ within 6 um of a contact (LU.d1).
    """
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "Metal1", x0, y0, x1, y1)
    if not well:
        box(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts(cell, "Cont", 0.16, 0.2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def ring(cell, x0, y0, x1, y1, width=0.6, well=False):
    """Plain ties around a box: substrate contacts (no Substrate marker), or NWell ties with their NWell."""
    sides = [
        (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width),
    ]
    for side in sides:
        tie(cell, *side, well=well)
    if well:
        box(cell, "NWell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


def vss_strap(cell, via, x0, x1, xs):
    """TopMetal2 along the lower side of a cell's substrate ring, where the macro's VSS lands.

    via is a Metal1-to-TopMetal2 via_stack, placed on the ring at each x.
    """
    box(cell, "TopMetal2", x0, 0.0, x1, 2.0)
    for x in xs:
        box(cell, "Metal1", x - 0.35, 0.3, x + 0.35, 1.31)
        place(cell, via, x, 1.0)


def write(library, top, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{path}: {top.name} {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main(build, cell, description):
    """Command line of a layout script: build(path) writes the cell's GDS, by default build/gds/CELL.gds."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{cell}.gds")
    build(parser.parse_args().out)
