"""Write one SG13G2 PCell to GDS: pcell.py NAME OUT CELLNAME key=value ..."""

import os
import sys

from kit import KitError, kit_file

try:
    tech = kit_file("libs.tech/klayout")
except KitError as error:
    sys.exit(f"error: {error}")
os.environ.setdefault("KLAYOUT_PATH", str(tech))
sys.path.append(str(tech / "python"))
sys.path.append(str(tech / "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(argv):
    name, out, cell_name = argv[:3]
    params = dict(item.split("=", 1) for item in argv[3:])
    library = pya.Library.library_by_name("SG13_dev")
    if library is None or library.layout().pcell_declaration(name) is None:
        sys.exit(f"error: PCell {name} is not in SG13_dev")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(name, "SG13_dev", params)
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    saved = pya.SaveLayoutOptions()
    saved.add_cell(top.cell_index())
    layout.write(out, saved)


if __name__ == "__main__":
    main(sys.argv[1:])
