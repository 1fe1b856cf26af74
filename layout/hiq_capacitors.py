# cap_cmim array of section_hiq: C1B (x to vref) and C2B (y to out)

import math
import os
import sys

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import pycells  # noqa: F401  registers SG13_dev


def draw(layout, values):
    hiq = values["sections"]["hiq"]
    c1_units, c2_units, side = hiq["c1_units"], hiq["c2_units"], hiq["cap_side_um"]

    # Metal5 plates overhang MIM by 0.6 um, which leaves 1.6 um of Metal5
    # between neighbours, well over the 0.6 um wide-metal space
    pitch = round(side + 2.8, 3)
    columns = math.ceil(math.sqrt(c1_units + c2_units))
    rows = math.ceil((c1_units + c2_units) / columns)
    empty = rows * columns - c1_units - c2_units

    def owner(row, column):
        if column == columns - 1 and row >= rows - c2_units:
            return "c2"
        if row == 0 and column < empty:
            return None
        return "c1"

    cell = layout.create_cell("hiq_capacitors")
    metal3, metal5, topmetal1 = (layout.layer(number, 0) for number in (30, 67, 126))
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    stacks = {top: layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": "Metal3", "t_layer": top, "vn_columns": 6, "vn_rows": 6,
        "vt1_columns": 3, "vt1_rows": 3}) for top in ("Metal5", "TopMetal1")}

    # units and plate bridges
    # Bottom-plate bridges sit low and top-plate bridges high in each gap, so
    # that no TopMetal1 lies over Metal5 outside the units.
    for row in range(rows):
        for column in range(columns):
            kind = owner(row, column)
            if kind is None:
                continue
            x, y = 0.6 + column * pitch, 0.6 + row * pitch
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            if column + 1 < columns and owner(row, column + 1) == kind:
                cell.shapes(metal5).insert(db.DBox(x + side, y + 2, x + pitch, y + 8))
                cell.shapes(topmetal1).insert(db.DBox(x + side - 1, y + side - 8, x + pitch + 1, y + side - 2))
            if row + 1 < rows and owner(row + 1, column) == kind:
                cell.shapes(metal5).insert(db.DBox(x + 2, y + side, x + 8, y + pitch))
                cell.shapes(topmetal1).insert(db.DBox(x + side - 8, y + side - 1, x + side - 2, y + pitch + 1))

    # terminals above the top row
    # Via stacks sit 7 um below the top edge, so their Metal4 stays out of the
    # 3 um that the channel above keeps clear.
    plate_top = (rows - 1) * pitch + side + 1.2
    stack_y, edge = plate_top + 7, plate_top + 14
    top_row = 0.6 + (rows - 1) * pitch
    terminals = {}
    for net, column, center, width, lead in (
            ("vref", columns - 3, side / 2, 6, metal5),
            ("x", columns - 2, side / 2, 6, topmetal1),
            ("out", columns - 1, 3, 4, metal5),
            ("y", columns - 1, side - 3, 4, topmetal1)):
        x = 0.6 + column * pitch + center
        stack = stacks["Metal5" if lead == metal5 else "TopMetal1"]
        cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(x, stack_y)))
        cell.shapes(lead).insert(db.DBox(x - width / 2, top_row + side - 1, x + width / 2, stack_y + 2))
        box = db.DBox(x - width / 2, stack_y - 2, x + width / 2, edge)
        cell.shapes(metal3).insert(box)
        terminals[net] = [box.to_itype(layout.dbu)]

    return cell, terminals

