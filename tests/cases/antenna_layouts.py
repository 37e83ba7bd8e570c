"""One NMOS gate with a square Metal1 plate on it, for the kit's antenna rules."""
import sys
from pathlib import Path

import gdstk

GATE_UM2 = 0.13 * 0.5


def gate(path, plate_um, top="gate"):
    """The plate's ratio to the gate is plate_um ** 2 / 0.065 (Ant.b_Metal1 allows 200 with no diode)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    shapes = [
        (1, (0.0, 0.0), (1.0, 0.5)),            # Activ
        (5, (0.4, -0.2), (0.53, 3.0)),          # GatPoly across it, 0.13 um long
        (5, (0.2, 2.0), (0.8, 3.0)),            # poly pad
        (6, (0.42, 2.42), (0.58, 2.58)),        # Cont
        (8, (0.3, 2.3), (0.3 + plate_um, 2.3 + plate_um)),
    ]
    for layer, corner, opposite in shapes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=0))
    library.write_gds(str(path))
    return Path(path)


if __name__ == "__main__":
    gate(Path(sys.argv[1]), float(sys.argv[2]))
