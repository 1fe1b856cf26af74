"""Section B (section_hiq) drawn: cap_cmim array, op-amp and rppd array, joined over the top.

python3 layout/section_hiq.py writes build/gds/section_hiq.gds; with --part NAME
it writes one part alone in a wrapper cell check_NAME that labels its
terminals, for a DRC and LVS check of that part.
"""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
if "PDK_ROOT" not in os.environ:
    sys.exit("error: PDK_ROOT is not set")

import hiq_capacitors  # noqa: E402
import hiq_opamp  # noqa: E402
import hiq_resistors  # noqa: E402
from hiq_capacitors import KLAYOUT_TECH, db  # noqa: E402

METAL3, METAL4 = (30, 0), (50, 0)
PINS = {METAL3: ((30, 2), (30, 25)), METAL4: ((50, 2), (50, 25))}

# parts side by side with their top edges on one line
GAP = 10.0

# Channel tracks, lowest first. y runs lowest, so only the drops of quiet nets
# (vref, vss) and out cross it; a crossing with out only adds to C2B. vdd has
# no track, because only the op-amp uses it.
TRACKS = [("y", 2.0), ("out", 2.0), ("x", 2.0), ("vref", 2.0), ("vss", 4.0)]
SPACE = 2.0

# the op-amp's own pin names on the section's nets
OPAMP_NETS = {"inp": "vref", "inn": "y"}

# section ports labelled on their own terminal, the rest on their track
PORTS = ["in", "out", "vref", "ib", "enb", "t3", "t2", "t1", "t0", "tb3", "tb2", "tb1", "tb0", "vdd_sw", "vdd", "vss"]


def dbox(layout, box):
    return box.to_dtype(layout.dbu)


def draw(layout, values):
    top = layout.create_cell("section_hiq")
    opamp, pins = hiq_opamp.draw(layout, values)
    parts = [hiq_capacitors.draw(layout, values),
             (opamp, {OPAMP_NETS.get(pin, pin): boxes for pin, boxes in pins.items()}),
             hiq_resistors.draw(layout, values)]
    height = max(cell.dbbox().top for cell, _ in parts)

    # placement
    terminals = {}
    x = 0.0
    for cell, boxes in parts:
        shift = db.DTrans(db.DVector(x - cell.dbbox().left, height - cell.dbbox().top))
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        for net, found in boxes.items():
            terminals.setdefault(net, []).extend(dbox(layout, box).transformed(shift) for box in found)
        x += cell.dbbox().width() + GAP

    # channel
    via = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal4",
                                                       "vn_columns": 3, "vn_rows": 3})
    level = height + SPACE
    labels = {}
    for net, width in TRACKS:
        drops = terminals.get(net, [])
        if len(drops) < 2:
            raise SystemExit(f"error: net {net} has {len(drops)} terminals, a track needs two or more")
        centre = level + width / 2
        left = min(box.left for box in drops)
        right = max(box.right for box in drops)
        track = db.DBox(left, centre - width / 2, right, centre + width / 2)
        top.shapes(layout.layer(*METAL4)).insert(track)
        for box in drops:
            top.shapes(layout.layer(*METAL3)).insert(db.DBox(box.left, box.top, box.right, centre + width / 2))
            top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(db.DVector(box.center().x, centre))))
        labels[net] = (METAL4, db.DBox(left, track.bottom, left + 2.0, track.top))
        level += width + SPACE

    # ports
    for net in PORTS:
        if net not in labels:
            found = terminals.get(net, [])
            if len(found) != 1:
                raise SystemExit(f"error: port {net} has {len(found)} terminals and no track")
            labels[net] = (METAL3, found[0])
        layer, box = labels[net]
        pin, text = PINS[layer]
        top.shapes(layout.layer(*pin)).insert(box)
        top.shapes(layout.layer(*text)).insert(db.DText(net, db.DTrans(box.center().to_v())))
    return top


PARTS = {"capacitors": hiq_capacitors, "opamp": hiq_opamp, "resistors": hiq_resistors}


def check_part(name, values, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    part, terminals = PARTS[name].draw(layout, values)
    wrapper = layout.create_cell(f"check_{name}")
    wrapper.insert(db.CellInstArray(part.cell_index(), db.Trans()))
    pin, text = PINS[METAL3]
    for net, boxes in terminals.items():
        for box in boxes:
            wrapper.shapes(layout.layer(*pin)).insert(box)
            wrapper.shapes(layout.layer(*text)).insert(db.Text(net, db.Trans(box.center())))
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"check_{name}.gds"
    layout.write(str(gds))
    picture(gds, folder / f"check_{name}.png")
    size = part.dbbox()
    print(f"hiq_{name} {size.width():.2f} x {size.height():.2f} um, wrote {gds.relative_to(ROOT)}")
    for net, boxes in sorted(terminals.items()):
        for box in boxes:
            print(f"  {net:4s} x {box.center().x / 1000:8.3f} um, top {box.top / 1000:.3f} um")


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(KLAYOUT_TECH + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 620)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--part", choices=sorted(PARTS), help="draw one part alone for its own check")
    arguments = parser.parse_args()
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    if arguments.part:
        check_part(arguments.part, values, ROOT / "build" / "gds" / "parts")
        return 0
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout, values)
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "section_hiq.gds"
    layout.write(str(gds), db.SaveLayoutOptions())
    picture(gds, folder / "section_hiq.png")
    mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).area() * layout.dbu ** 2
    size = top.dbbox()
    print(f"section_hiq {size.width():.1f} x {size.height():.1f} um, MIM {mim:.0f} um^2, wrote {gds.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except hiq_resistors.SwitchNetlistError as error:
        sys.exit(f"error: {error}")
