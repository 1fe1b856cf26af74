# Small layouts for layout/rules.py, one GDS a case, written to the folder given

import os
import sys
from pathlib import Path

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

MIRRORED = ("dummy", "r1", "r2", "r3", "r3", "r2", "r1", "dummy")
INTERLEAVED = ("dummy", "r1", "r2", "r3", "r1", "r2", "r3", "dummy")
UNKNOWN = ("r4", "r1", "r2", "r3", "r3", "r2", "r1", "dummy")

METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def new_case(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def resistor_row(layout, top, names, x, y):
    # Every case carries a row, because rules.py fails a layout without named
    # units. Offsets go through DVector because DTrans(x, y) with two ints is
    # read as a rotation and a mirror flag.
    row = layout.create_cell("resistors")
    unit = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "5u", "b": 0})
    text = layout.layer(63, 0)
    for index, name in enumerate(names):
        row.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(2 * index, 0))))
        row.shapes(text).insert(db.DText(name, 2.0 * index + 0.25, 2.5))
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(x, y))))


def latchup(folder, name, gap, width="0.6u"):
    # NMOS turned so that its width runs along x from x = 0, a ptap gap um to
    # its left, an ntap in its well to the right, and rppd units above whose
    # pSD and contacts must not count as a tie
    layout, top = new_case(name)
    nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": width})
    turn = db.DTrans(db.DTrans.R90)
    activ = nmos.dbbox_per_layer(layout.layer(1, 0)).transformed(turn)
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(db.DVector(-activ.left, -activ.bottom)) * turn))

    ptap = layout.create_cell("ptap1", "SG13_dev", {})
    beside = db.DVector(-gap - 0.78, activ.height() / 2 - 0.39)
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(beside)))
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(activ.width() + 30, 0))))
    resistor_row(layout, top, MIRRORED, -2, 6)
    layout.write(str(folder / f"{name}.gds"))


def parallel_lines(folder, name, layer, width, length, space):
    layout, top = new_case(name)
    metal = layout.layer(*layer)
    top.shapes(metal).insert(db.DBox(0, 0, width, length))
    top.shapes(metal).insert(db.DBox(width + space, 0, 2 * width + space, length))
    resistor_row(layout, top, MIRRORED, 0, -20)
    layout.write(str(folder / f"{name}.gds"))


def centroids(folder, name, names):
    layout, top = new_case(name)
    resistor_row(layout, top, names, 10, 10)
    layout.write(str(folder / f"{name}.gds"))


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    latchup(folder, "latchup_near", 15)
    latchup(folder, "latchup_far", 25)
    latchup(folder, "latchup_long", 15, width="20u")

    parallel_lines(folder, "metal2_pass", METAL2, 0.5, 5, 0.3)
    parallel_lines(folder, "metal2_fail", METAL2, 0.5, 5, 0.2)
    parallel_lines(folder, "metal2_wide_pass", METAL2, 12, 20, 0.7)
    parallel_lines(folder, "metal2_wide_fail", METAL2, 12, 20, 0.4)
    parallel_lines(folder, "metal1_pass", METAL1, 0.4, 2, 0.25)
    parallel_lines(folder, "metal1_fail", METAL1, 0.4, 2, 0.2)
    parallel_lines(folder, "topmetal2_pass", TOPMETAL2, 6, 60, 5.5)
    parallel_lines(folder, "topmetal2_fail", TOPMETAL2, 6, 60, 4)

    centroids(folder, "centroids_mirrored", MIRRORED)
    centroids(folder, "centroids_interleaved", INTERLEAVED)
    centroids(folder, "centroids_unknown", UNKNOWN)

    layout, _ = new_case("empty")
    layout.write(str(folder / "empty.gds"))


if __name__ == "__main__":
    main()
