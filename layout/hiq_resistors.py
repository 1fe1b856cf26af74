"""Section B's rppd array with its trim switches, one part of section_hiq."""

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import pycells  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
SWITCH_NETLIST = ROOT / "build" / "cells" / "tgate_hiq.spice"
SWITCH_SCHEMATIC = ROOT / "cells" / "tgate_hiq.sch"

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE, TEXT = (31, 0), (44, 0), (63, 0)

RESISTORS = ("r1", "r2", "r3")

# Bar pitch. At 1.4 um the SalBlock, pSD and EXTBlock of neighbouring bars
# stay apart (Sal.b, pSD.b, EXTB.b), so no bar's layers merge with another's.
PITCH = 1.4
TRACK = 0.9
STUB = 0.46
LINE = 0.36
PAD = 0.42
VIA = 0.19

# rppd head metal, measured from the body's ends
HEAD_NEAR, HEAD_FAR = 0.13, 0.43

# switch column: the gap between NMOS and PMOS, and the control riser and
# the next column measured from the right edge of the wider device
NMOS_GAP = 2.6
RISER_CLEARANCE = 0.7
COLUMN_GAP = 1.2

TERMINAL = 2.0

# tgate_hiq's devices: model, gate net and bulk net as the layout wires them
SWITCH_DEVICES = {"nmos": ("sg13_hv_nmos", "tb", "vss"), "pmos": ("sg13_hv_pmos", "t", "vdd_sw")}
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}

Switch = namedtuple("Switch", "cell width nmos_height pmos_height tb_x t_x a_x b_x")


class SwitchNetlistError(Exception):
    pass


def um(value):
    return int(round(value * 1000))


def microns(value):
    """A SPICE length (5.25u or 5.25e-6) in um."""
    value = value.lower()
    if value[-1] in SCALE:
        return round(float(value[:-1]) * SCALE[value[-1]], 4)
    return round(float(value) * 1e6, 4)


def switch_sizes(netlist=SWITCH_NETLIST, schematic=SWITCH_SCHEMATIC):
    """PCell parameters of tgate_hiq's NMOS and PMOS, from the netlist that LVS reads."""
    remake = "run `make build/cells/tgate_hiq.spice` first"
    if not netlist.is_file():
        raise SwitchNetlistError(f"cannot read the switch sizes: {netlist} is missing, {remake}")
    if schematic.is_file() and schematic.stat().st_mtime > netlist.stat().st_mtime:
        raise SwitchNetlistError(f"cannot read the switch sizes: {netlist} is older than {schematic}, {remake}")

    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(r"^\.subckt\s+tgate_hiq\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SwitchNetlistError(f"cannot read the switch sizes: no .subckt tgate_hiq in {netlist}")

    sizes = {}
    for line in found.group(0).splitlines()[1:-1]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm":
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        kind = next((kind for kind, device in SWITCH_DEVICES.items() if device[0] == model), None)
        if kind is None or kind in sizes:
            raise SwitchNetlistError(f"cannot read the switch sizes: {name} ({model}) in {netlist} "
                                     "is not one NMOS and one PMOS")
        _, gate_net, bulk_net = SWITCH_DEVICES[kind]
        if (gate, bulk) != (gate_net, bulk_net) or {drain, source} != {"a", "b"}:
            raise SwitchNetlistError(f"{name} in {netlist} is not wired as the layout draws it "
                                     f"(gate {gate_net}, bulk {bulk_net}, a and b): {line.strip()}")
        try:
            width, length = microns(params["w"]), microns(params["l"])
            fingers, copies = int(params.get("ng", "1")), float(params.get("m", "1"))
        except (KeyError, ValueError):
            raise SwitchNetlistError(f"cannot read w, l and ng of {name} in {netlist}: {line.strip()}") from None
        if copies != 1:
            raise SwitchNetlistError(f"{name} in {netlist} has m={params['m']}, the layout draws one device")
        sizes[kind] = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
    missing = sorted(set(SWITCH_DEVICES) - set(sizes))
    if missing:
        raise SwitchNetlistError(f"cannot read the switch sizes: no {' or '.join(missing)} in {netlist}")
    return sizes


class Drawing:
    """Plain rectangles, vias and instances in um, on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def around(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width=LINE, reach=0.0):
        self.box(layer, min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)

    def vline(self, layer, x, y1, y2, width=LINE, reach=0.0):
        self.box(layer, x - width / 2, min(y1, y2) - reach, x + width / 2, max(y1, y2) + reach)

    def via1(self, x, y):
        self.around(VIA1, x, y, VIA)
        self.around(METAL1, x, y, PAD)
        self.around(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.around(VIA2, x, y, VIA)
        self.around(METAL2, x, y, PAD)
        self.around(METAL3, x, y, PAD)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(um(x), um(y)))))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(string, db.Trans(db.Point(um(x), um(y)))))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def arrangement(count):
    """Resistor of every row position, mirrored: r3 r2 r1 r1 r2 r3, repeated."""
    period = ("r3", "r2", "r1", "r1", "r2", "r3")
    if (3 * count) % len(period):
        raise ValueError(f"{count} units a resistor do not fill whole periods of {period}")
    return [period[slot % len(period)] for slot in range(3 * count)]


def chains(values):
    """Row positions of each resistor from left to right, its nets and its switches.

    Connection j joins a resistor's units j and j + 1 (counted from the left).
    r1 and r2 start at in and out on the left and end at x on the right, r3
    runs from y on the left to x on the right, with its segments at the x end.
    """
    trim = values["trim"]
    base, segments = trim["base_units"], trim["segment_units"]
    count = base + sum(segments)
    order = arrangement(count)
    positions = {name: [slot for slot, owner in enumerate(order) if owner == name] for name in RESISTORS}

    nets, switches = {}, []
    for name in ("r1", "r2"):
        # base, then the segments from the top bit down to bit 0
        taps, total = {}, base
        for bit in reversed(range(len(segments))):
            taps[bit] = (total, total + segments[bit])
            total += segments[bit]
        nets[name] = [f"{name}_{j + 1}" for j in range(count - 1)]
        ends = {0: "in" if name == "r1" else "out", count: "x"}
        for bit, (first, last) in sorted(taps.items(), reverse=True):
            switches.append((name, bit, ends.get(first, f"{name}_{first}"), ends.get(last, f"{name}_{last}")))
    taps, total = {}, 0
    for bit, units in enumerate(segments):
        taps[bit] = (total, total + units)
        total += units
    # r3's nodes count from x, which is its right end
    nets["r3"] = [f"r3_{count - 1 - j}" for j in range(count - 1)]
    for bit, (first, last) in taps.items():
        switches.append(("r3", bit, "x" if first == 0 else f"r3_{first}", f"r3_{last}"))
    return order, positions, nets, switches


def draw(layout, values):
    units = values["sections"]["hiq"]["units"]
    order, positions, nets, switches = chains(values)
    lengths = {name: round(units[name]["length_um"], 3) for name in RESISTORS}
    widths = {name: round(units[name]["width_um"], 3) for name in RESISTORS}
    longest = max(lengths.values())

    part = layout.create_cell("hiq_resistors")
    drawing = Drawing(layout, part)
    bars = {name: pcell(layout, "rppd", w=f"{widths[name]}u", l=f"{lengths[name]}u", b=0) for name in RESISTORS}
    tgate = draw_switch(layout, switch_sizes())
    column_pitch = tgate.width + COLUMN_GAP
    control_x = tgate.width + RISER_CLEARANCE

    # vertical plan, from the channel at the bottom upwards
    tapped = {net for switch in switches for net in switch[2:]}
    channel_nets = sorted(tapped, key=lambda net: (net != "x", net))
    channel = {net: 0.5 + TRACK * index for index, net in enumerate(channel_nets)}
    strip_bottom = max(channel.values()) + 0.9
    strip_top = strip_bottom + 1.0
    tap_stack = strip_top + 0.7
    bottom_tracks = [tap_stack + TRACK, tap_stack + 2 * TRACK]
    centre = bottom_tracks[-1] + 0.2 + 0.5 + HEAD_FAR + longest / 2
    top_tracks = [centre + longest / 2 + HEAD_FAR + 0.7]
    top_tracks.append(top_tracks[0] + TRACK)
    low_jog = top_tracks[-1] + TRACK
    high_jog = low_jog + TRACK
    top = high_jog + PAD / 2 + 0.6 + TERMINAL

    # horizontal plan: side ties, dummies, the bars, the x riser, the switches
    left_tie = 0.5
    first_bar = left_tie + 1.0 + 1.5
    slots = len(order)

    def bar_x(slot):
        """Left edge of the bar at a row position; -1 and slots are the dummies."""
        return first_bar + (slot + 1) * PITCH

    def mid(slot):
        return bar_x(slot) + 0.25

    right_tie = bar_x(slots) + 0.5 + 1.2
    riser = right_tie + 1.0 + 2.5
    first_column = riser + 2.0

    def head(name, slot, end):
        """(bottom, top) of a bar's head metal at end 'top' or 'bottom'."""
        half = lengths[name] / 2
        if end == "top":
            return centre + half + HEAD_NEAR, centre + half + HEAD_FAR
        return centre - half - HEAD_FAR, centre - half - HEAD_NEAR

    # bars and their labels
    dummy = order[0]
    for slot in range(-1, slots + 1):
        name = order[slot] if 0 <= slot < slots else dummy
        drawing.place(bars[name], bar_x(slot), centre - lengths[name] / 2)
        drawing.text(TEXT, name if 0 <= slot < slots else "dummy", mid(slot), centre)

    # substrate ties: a strip under the row and switches, one beside each dummy
    columns = len(switches)
    last_column = first_column + column_pitch * (columns - 1)
    strip_right = last_column + column_pitch
    drawing.place(pcell(layout, "ptap1", w=f"{strip_right - left_tie:.3f}u", l="1.0u"), left_tie, strip_bottom)
    side_top = centre + lengths[dummy] / 2 + HEAD_FAR + 0.3
    side = pcell(layout, "ptap1", w="1.0u", l=f"{side_top - strip_top - 0.5:.3f}u")
    for x in (left_tie, right_tie):
        drawing.place(side, x, strip_top + 0.5)
        drawing.box(METAL1, x + 0.14, strip_top - 0.3, x + 0.86, strip_top + 0.8)
    for slot, tie in ((-1, left_tie), (slots, right_tie)):
        for end in ("bottom", "top"):
            low, high = head(dummy, slot, end)
            drawing.box(METAL1, tie + 0.5, low, mid(slot), high)

    # series connections: adjacent bars share a strap, others meet on a track.
    # Every chain leaves its first unit's top end free, so connection j sits on
    # the bottom for even j. The tap counts are all odd, which puts every tap
    # on the bottom next to the channel and in, out, x and y on top.
    levels = {("top", "r1"): top_tracks[1], ("top", "r2"): top_tracks[0],
              ("bottom", "r2"): bottom_tracks[1], ("bottom", "r3"): bottom_tracks[0]}
    drops = {}
    for name in RESISTORS:
        slots_of = positions[name]
        for j, net in enumerate(nets[name]):
            left, right = slots_of[j], slots_of[j + 1]
            end = "bottom" if j % 2 == 0 else "top"
            low, high = head(name, left, end)
            if right == left + 1:
                drawing.box(METAL1, bar_x(left) + 0.02, low, bar_x(right) + 0.48, high)
                if net in tapped:
                    if end != "bottom":
                        raise ValueError(f"tap {net} lands on the top of the row")
                    drawing.vline(METAL1, mid(left), tap_stack, high, STUB)
                    drawing.stack(mid(left), tap_stack)
                    drops[net] = [(mid(left), tap_stack)]
                continue
            level = levels[(end, name)]
            for slot in (left, right):
                drawing.vline(METAL1, mid(slot), level, high if end == "bottom" else low, STUB)
                drawing.via1(mid(slot), level)
            drawing.hline(METAL2, mid(left), mid(right), level, LINE, reach=PAD / 2)
            if net in tapped:
                if end != "bottom":
                    raise ValueError(f"tap {net} lands on the top of the row")
                drawing.via2(mid(right - 1), level)
                drops[net] = [(mid(right - 1), level)]

    # free ends: in, out and y on the left, x on the right, all on top
    terminals = {}

    def terminal(net, x):
        drawing.box(METAL3, x - TERMINAL / 2, top - TERMINAL, x + TERMINAL / 2, top)
        terminals.setdefault(net, []).append(db.Box(um(x - TERMINAL / 2), um(top - TERMINAL), um(x + TERMINAL / 2), um(top)))

    left_nets = {"y": (positions["r3"][0], low_jog, 0.0),
                 "out": (positions["r2"][0], high_jog, 3.5),
                 "in": (positions["r1"][0], low_jog, 7.0)}
    for net, (slot, level, shift) in left_nets.items():
        low, _ = head(order[slot], slot, "top")
        drawing.vline(METAL1, mid(slot), low, level, STUB)
        drawing.stack(mid(slot), level)
        x = mid(positions["r3"][0]) + shift
        if x != mid(slot):
            drawing.hline(METAL3, mid(slot), x, level, LINE, reach=LINE / 2)
        drawing.vline(METAL3, x, level, top - TERMINAL, LINE)
        terminal(net, x)

    # x joins the three right ends and rises beside the row
    right_ends = [positions[name][-1] for name in RESISTORS]
    for slot in right_ends:
        low, _ = head(order[slot], slot, "top")
        drawing.vline(METAL1, mid(slot), low, low_jog, STUB)
    drawing.hline(METAL1, mid(min(right_ends)), mid(max(right_ends)), low_jog, STUB, reach=STUB / 2)
    drawing.via1(mid(max(right_ends)), low_jog)
    drawing.hline(METAL2, mid(max(right_ends)), riser, low_jog, LINE, reach=PAD / 2)
    drawing.via2(riser, low_jog)
    drawing.vline(METAL3, riser, channel["x"], top - TERMINAL, LINE)
    drops["x"] = [(riser, channel["x"])]
    terminal("x", riser)

    # vss rises from the top of the left tie
    drawing.stack(left_tie + 0.5, side_top - 0.6)
    drawing.vline(METAL3, left_tie + 0.5, side_top - 0.6, top - TERMINAL, LINE)
    terminal("vss", left_tie + 0.5)

    # switches, one column each, bit 0 nearest x
    bits = len(values["trim"]["segment_units"])
    by_column = sorted(switches, key=lambda switch: (switch[1], RESISTORS.index(switch[0])))
    gate_level = strip_top + 0.7
    tb_tracks = [gate_level + TRACK * bit for bit in range(bits)]
    nmos_y = tb_tracks[-1] + 0.2 + 0.6 + 0.6
    pmos_y = nmos_y + tgate.nmos_height + NMOS_GAP
    pmos_top = pmos_y + tgate.pmos_height
    t_tracks = [pmos_top + 0.6 + 0.7 + TRACK * bit for bit in range(bits)]
    ntap_bottom = t_tracks[-1] + 0.2 + 0.8
    a_line, b_line = nmos_y + tgate.nmos_height + 0.8, nmos_y + tgate.nmos_height + 1.6
    for column, (name, bit, a, b) in enumerate(by_column):
        x = first_column + column_pitch * column
        drawing.place(tgate.cell, x, nmos_y)
        # gates down to tb, up to t
        drawing.vline(METAL1, x + tgate.tb_x, tb_tracks[bit], nmos_y - 0.3, 0.3)
        drawing.via1(x + tgate.tb_x, tb_tracks[bit])
        drawing.vline(METAL1, x + tgate.t_x, pmos_top + 0.275, t_tracks[bit], 0.3)
        drawing.via1(x + tgate.t_x, t_tracks[bit])
        for net, drop, line in ((a, tgate.a_x, a_line), (b, tgate.b_x, b_line)):
            drawing.via2(x + drop, line)
            drops.setdefault(net, []).append((x + drop, line))

    # At this column pitch the PCells' own thick-oxide and well regions sit
    # closer than TGO.e and NW.b allow, so one of each covers the block.
    block_left, block_right = first_column - 0.7, last_column + tgate.width + 0.7
    drawing.box(THICK_OXIDE, block_left, nmos_y - 0.75, block_right, pmos_top + 0.75)
    drawing.box(NWELL, block_left, pmos_y - 0.62, block_right, ntap_bottom + 1.0 + 0.62)
    ntap_left = first_column - 0.3
    drawing.place(pcell(layout, "ntap1", w=f"{last_column + tgate.width + 0.3 - ntap_left:.3f}u", l="1.0u"),
                ntap_left, ntap_bottom)

    # control buses and their risers, one column gap each
    controls = [net for bit in range(bits) for net in (f"tb{bit}", f"t{bit}")]
    for bit in range(bits):
        drawing.hline(METAL2, first_column - 0.3, last_column + control_x, tb_tracks[bit], LINE, reach=PAD / 2)
        drawing.hline(METAL2, first_column - 0.3, last_column + control_x, t_tracks[bit], LINE, reach=PAD / 2)
    for gap, net in enumerate(controls):
        x = first_column + column_pitch * gap + control_x
        bit = int(net.lstrip("tb"))
        level = tb_tracks[bit] if net.startswith("tb") else t_tracks[bit]
        drawing.via2(x, level)
        drawing.vline(METAL3, x, level, top - TERMINAL, LINE)
        terminal(net, x)

    # The switches' well goes to vdd_sw and never to vdd, because the wells'
    # junctions would carry vdd's ripple onto the resistor nodes.
    well_x = first_column + column_pitch * len(controls) + control_x
    drawing.stack(well_x, ntap_bottom + 0.5)
    drawing.vline(METAL3, well_x, ntap_bottom + 0.5, top - TERMINAL, LINE)
    terminal("vdd_sw", well_x)

    # channel: one track a net, drops on Metal3
    for net, points in drops.items():
        level = channel[net]
        xs = [x for x, _ in points]
        drawing.hline(METAL2, min(xs), max(xs), level, LINE, reach=PAD / 2)
        for x, start in points:
            if start != level:
                drawing.vline(METAL3, x, level, start, LINE)
            drawing.via2(x, level)

    # lower-left corner to the origin
    corner = part.bbox().p1
    part.transform(db.Trans(-corner.x, -corner.y))
    shift = db.Trans(-corner.x, -corner.y)
    terminals = {net: [box.transformed(shift) for box in boxes] for net, boxes in terminals.items()}
    return part, terminals


def spans(cell, layer):
    """(left, right) in um of a cell's merged shapes on one layer, left to right."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return sorted((box.left / 1000, box.right / 1000) for box in (polygon.bbox() for polygon in region.each()))


def draw_switch(layout, sizes):
    """tgate_hiq: the NMOS below, the PMOS above, a and b joined between them."""
    cell = layout.create_cell("hiq_resistors_switch")
    drawing = Drawing(layout, cell)
    nmos = pcell(layout, "nmosHV", **sizes["nmos"])
    pmos = pcell(layout, "pmosHV", **sizes["pmos"])
    nmos_area = db.Region(nmos.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    pmos_area = db.Region(pmos.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    width = max(nmos_area.right, pmos_area.right) / 1000
    nmos_height, pmos_height = nmos_area.height() / 1000, pmos_area.height() / 1000
    pmos_y = nmos_height + NMOS_GAP
    drawing.place(nmos, 0, 0)
    drawing.place(pmos, 0, pmos_y)

    # NMOS gates joined below, PMOS gates above
    gates = spans(nmos, GATPOLY)
    tb_x = (gates[0][0] + gates[-1][1]) / 2
    drawing.box(GATPOLY, gates[0][0], -0.62, gates[-1][1], -0.18)
    drawing.around(CONT, tb_x, -0.45, 0.16)
    drawing.box(METAL1, tb_x - 0.15, -0.6, tb_x + 0.15, -0.3)
    gates = spans(pmos, GATPOLY)
    t_x = (gates[0][0] + gates[-1][1]) / 2
    top = pmos_y + pmos_height
    drawing.box(GATPOLY, gates[0][0], top + 0.18, gates[-1][1], top + 0.58)
    drawing.around(CONT, t_x, top + 0.425, 0.16)
    drawing.box(METAL1, t_x - 0.15, top + 0.275, t_x + 0.15, top + 0.575)

    # Source and drain strips: b on the even ones, a on the odd ones. Strips of
    # one index in both devices are joined straight across the gap, and a strip
    # with no partner ends just past its via.
    lines = {"a": nmos_height + 0.8, "b": nmos_height + 1.6}
    lower, upper = spans(nmos, METAL1), spans(pmos, METAL1)
    vias = {"a": [], "b": []}
    for index in range(max(len(lower), len(upper))):
        net = "b" if index % 2 == 0 else "a"
        line = lines[net]
        pieces = lower[index:index + 1] + upper[index:index + 1]
        left, right = min(piece[0] for piece in pieces) - 0.05, max(piece[1] for piece in pieces) + 0.05
        low = nmos_height - 0.1 if index < len(lower) else line - 0.2
        high = pmos_y + 0.1 if index < len(upper) else line + 0.2
        drawing.box(METAL1, left, low, right, high)
        drawing.around(VIA1, (left + right) / 2, line, VIA)
        vias[net].append((left + right) / 2)
    for net, line in lines.items():
        drawing.hline(METAL2, min(vias[net]), max(vias[net]), line, LINE, reach=0.15)
    return Switch(cell, width, nmos_height, pmos_height, tb_x, t_x, vias["a"][-1], vias["b"][-1])

