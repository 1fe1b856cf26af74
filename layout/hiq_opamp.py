"""Section B's op-amp, one part of section_hiq."""

import os
import sys

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import pycells  # noqa: E402,F401


GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL5, TOPMETAL1 = (67, 0), (126, 0)

# sizes from cells/opamp.sch (a quad segment is half a device)
PAIR = dict(w=240, l=0.85, ng=24)
MIRROR = dict(w=48, l=10, ng=4)
SECOND = dict(w=32, l=1, ng=4)
HOLD = dict(w=1, l=0.45, ng=1)
IB_CAP = dict(w=48, l=10, ng=4)
UNIT_L, UNIT_W = 2, 4
SOURCES = {"MB": 1, "MT": 7, "M7": 14}
RZ = dict(w=1, l=14)
CC_SIDE = 44

LINE = 0.3      # Metal2 and Metal3 lines
TRACK = 0.7     # Metal2 line pitch
RISER = 1.0     # Metal3 riser pitch
PAD = 0.31
VIA = 0.19
STRIP = 0.26
TERMINAL = 2.0
TIE = 1.0       # width of the tie rings


def um(value):
    return int(round(value * 1000))


class Drawing:
    """Rectangles, vias and instances in um on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def around(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width=LINE):
        self.box(layer, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=LINE):
        self.box(layer, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)

    def via1(self, x, y):
        self.around(VIA1, x, y, VIA)
        self.around(METAL1, x, y, PAD)
        self.around(METAL2, x, y, PAD)

    def via2(self, x, y):
        self.around(VIA2, x, y, VIA)
        self.around(METAL2, x, y, PAD)
        self.around(METAL3, x, y, PAD)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


class Transistor:
    """A multi-finger PCell with its gates joined by a poly bar below the active.

    Source strips are the even ones, drain strips the odd ones. Each strip
    rises on Metal1 to the Metal2 line of its net above the active, and the
    gate bar drops on Metal1 stubs to the Metal2 line of the gate below it.
    """

    def __init__(self, draw, kind, w, l, ng, x, y):
        self.draw, self.x, self.y = draw, x, y
        self.l, self.ng, self.finger = l, ng, w / ng

        # the PCell puts its first gate 0.34 um in and its gates L + 0.38 um apart
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        draw.place(pcell(draw.layout, kind, w=f"{w}u", l=f"{l}u", ng=ng), x, y)

        # gate bar under the fingers
        left, right = x + 0.34, x + 0.34 + (ng - 1) * self.pitch + l
        draw.box(GATPOLY, left, y - 0.62, right, y - 0.18)
        draw.box(METAL1, left, y - 0.6, right, y - 0.3)
        for k in range(ng):
            centre = x + 0.34 + k * self.pitch + l / 2
            count = max(1, int(l // 0.5))
            for j in range(count):
                draw.around(CONT, centre + (j - (count - 1) / 2) * 0.4, y - 0.45, 0.16)

    @property
    def top(self):
        return self.y + self.finger

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def connect(self, source, drain):
        """Strips to the Metal2 lines at heights source and drain."""
        for k in range(self.ng + 1):
            level = source if k % 2 == 0 else drain
            self.draw.box(METAL1, self.strip(k) - STRIP / 2, self.top - 0.1, self.strip(k) + STRIP / 2, level)
            self.draw.via1(self.strip(k), level)

    def gate(self, level, every=1):
        """Gate bar to the Metal2 line at height level (below the bar)."""
        for k in range(0, self.ng, every):
            x = self.x + 0.34 + k * self.pitch + self.l / 2
            if level < self.y - 0.45:
                self.draw.box(METAL1, x - STRIP / 2, level, x + STRIP / 2, self.y - 0.45)
            self.draw.via1(x, level)


def quad(draw, kind, size, x, y, gap, nets, split_gates):
    """Two rows, A B over B A. nets: gate of A, gate of B, drain of A, drain of B, source.

    With split_gates the gates of A and B have their own lines below the
    rows, otherwise one line runs on the gate bars. Returns the Metal2 line
    heights of each net and the quad's extent.
    """
    pitch = size["l"] + 0.38
    width = size["ng"] * pitch + 0.3
    finger = size["w"] / size["ng"]
    lowest = 0.45 + (2 * TRACK if split_gates else 0)
    row_pitch = finger + 0.6 + 2 * TRACK + PAD + 0.4 + lowest
    lines = {}
    for row, order in enumerate(("BA", "AB")):
        base = y + row * row_pitch
        drain_levels = {"A": base + finger + 0.6, "B": base + finger + 0.6 + TRACK}
        source_level = base + finger + 0.6 + 2 * TRACK
        for column, name in enumerate(order):
            device = Transistor(draw, kind, size["w"], size["l"], size["ng"], x + column * (width + gap), base)
            device.connect(source_level, drain_levels[name])
            if split_gates:
                device.gate(base - 0.45 - TRACK * (1 if name == "A" else 2), every=4)
            else:
                device.gate(base - 0.45)
        lines.setdefault(nets["drain_A"], []).append(drain_levels["A"])
        lines.setdefault(nets["drain_B"], []).append(drain_levels["B"])
        lines.setdefault(nets["source"], []).append(source_level)
        if split_gates:
            lines.setdefault(nets["gate_A"], []).append(base - 0.45 - TRACK)
            lines.setdefault(nets["gate_B"], []).append(base - 0.45 - 2 * TRACK)
        else:
            lines.setdefault(nets["gate_A"], []).append(base - 0.45)
    extent = (x, y - lowest - PAD / 2, x + 2 * width + gap, y + row_pitch + finger + 0.6 + 2 * TRACK + PAD / 2)
    return lines, extent


def ring(draw, kind, x1, y1, x2, y2):
    """Tie ring of ptap1 or ntap1 around a box, TIE wide, Metal1 joined at the corners."""
    long_x, long_y = x2 - x1, y2 - y1 - 2 * TIE
    across = pcell(draw.layout, kind, w=f"{long_x:.3f}u", l=f"{TIE}u")
    side = pcell(draw.layout, kind, w=f"{TIE}u", l=f"{long_y:.3f}u")
    draw.place(across, x1, y1)
    draw.place(across, x1, y2 - TIE)
    draw.place(side, x1, y1 + TIE)
    draw.place(side, x2 - TIE, y1 + TIE)
    for left, bottom, right, top in ((x1, y1, x2, y1 + TIE), (x1, y2 - TIE, x2, y2),
                                     (x1, y1, x1 + TIE, y2), (x2 - TIE, y1, x2, y2)):
        draw.box(METAL1, left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)


def metal1_to_metal3(drawing, x, y):
    drawing.via1(x, y)
    drawing.via2(x, y)
    drawing.around(METAL2, x, y, 0.45)


def draw(layout, values):
    part = layout.create_cell("hiq_opamp")
    drawing = Drawing(layout, part)

    # mirror quad inside its substrate ring
    ring_x = 3.0
    mirror_lines, mirror_box = quad(drawing, "nmosHV", MIRROR, ring_x + TIE + 1.5, TIE + 1.6, 2.0,
                                    dict(gate_A="d1", gate_B="d1", drain_A="d1", drain_B="d2", source="vss"), False)
    mirror_ring = (ring_x, 0, mirror_box[2] + 1.5 + TIE, mirror_box[3] + 1.0 + TIE)
    ring(drawing, "ptap1", *mirror_ring)
    drawing.box(THICK_OXIDE, mirror_ring[0] + TIE + 0.5, mirror_ring[1] + TIE + 0.5,
          mirror_ring[2] - TIE - 0.5, mirror_ring[3] - TIE - 0.5)

    # pair quad in its own well, tied to tail
    well_y = mirror_ring[3] + 2.5
    pair_lines, pair_box = quad(drawing, "pmosHV", PAIR, ring_x + TIE + 1.5, well_y + TIE + 3.0, 2.0,
                                dict(gate_A="inn", gate_B="inp", drain_A="d1", drain_B="d2", source="tail"), True)
    pair_ring = (ring_x, well_y, pair_box[2] + 1.5 + TIE, pair_box[3] + 1.0 + TIE)
    ring(drawing, "ntap1", *pair_ring)
    drawing.box(NWELL, pair_ring[0] - 0.7, pair_ring[1] - 0.7, pair_ring[2] + 0.7, pair_ring[3] + 0.7)
    drawing.box(THICK_OXIDE, pair_ring[0] - 0.7, pair_ring[1] - 0.7, pair_ring[2] + 0.7, pair_ring[3] + 0.7)

    # risers between the quads and the right-hand block
    x_inn = 1.0
    x_riser = {net: pair_ring[2] + 1.6 + RISER * k for k, net in enumerate(("inp", "d1", "d2", "tail"))}
    # ib rises between enb and vdd, away from vss, because its capacitance to
    # vss would let vdd's ripple through to MT's and M7's gates
    x_vss = x_riser["tail"] + 2.0
    x_enb = x_vss + 2.5
    x_ib = x_enb + 2.5
    x_vdd = x_ib + 2.5

    # MB, MT and M7 in one row of a vdd well
    right = x_vdd + 0.5
    row_y = pair_ring[3] - 13.0
    sources, x = {}, right
    for name, fingers in SOURCES.items():
        device = Transistor(drawing, "pmosHV", UNIT_W * fingers, UNIT_L, fingers, x, row_y)
        sources[name] = device
        x += device.width + 2.0
    row_right = x - 2.0
    levels = {"ib": row_y + UNIT_W + 0.6, "tail": row_y + UNIT_W + 0.6 + TRACK,
              "out": row_y + UNIT_W + 0.6 + 2 * TRACK, "vdd": row_y + UNIT_W + 0.6 + 3 * TRACK}
    for name, drain in (("MB", "ib"), ("MT", "tail"), ("M7", "out")):
        sources[name].connect(levels["vdd"], levels[drain])
        sources[name].gate(row_y - 0.45)
    ntap_y = levels["vdd"] + 0.9
    drawing.place(pcell(layout, "ntap1", w=f"{row_right - right + 1.0:.3f}u", l=f"{TIE}u"), right - 0.5, ntap_y)

    # M9 over MB in the same well, its gate line just above the tie
    m9_y = ntap_y + TIE + 1.0
    m9 = Transistor(drawing, "pmosHV", IB_CAP["w"], IB_CAP["l"], IB_CAP["ng"], right, m9_y)
    m9_vdd = m9.top + 0.6
    m9.connect(m9_vdd, m9_vdd)
    m9.gate(m9_y - 0.45)
    source_well = (right - 1.3, row_y - 1.3, row_right + 1.3, m9.top + 1.3)
    drawing.box(NWELL, *source_well)
    drawing.box(THICK_OXIDE, *source_well)

    # M6, with Rz beside it
    m6_y = mirror_ring[3] + 3.5
    m6 = Transistor(drawing, "nmosHV", SECOND["w"], SECOND["l"], SECOND["ng"], right, m6_y)
    m6_levels = {"out": m6.top + 0.6, "vss": m6.top + 0.6 + TRACK}
    m6.connect(m6_levels["vss"], m6_levels["out"])
    m6.gate(m6_y - 0.45)
    rz_x, rz_y = right + m6.width + 3.0, m6_y - 0.45 + 0.28
    drawing.place(pcell(layout, "rppd", w=f"{RZ['w']}u", l=f"{RZ['l']}u", b=0), rz_x, rz_y)
    rz_mid = rz_x + RZ["w"] / 2
    drawing.via1(rz_mid, rz_y - 0.28)
    rz_top = rz_y + RZ["l"] + 0.28
    drawing.via1(rz_mid, rz_top)

    # M8 over M6's left end, its gate line one track above M6's vss line
    m8_y = m6_levels["vss"] + TRACK + 0.45
    m8 = Transistor(drawing, "nmosHV", HOLD["w"], HOLD["l"], HOLD["ng"], right, m8_y)
    m8_levels = {"d2": m8.top + 0.6, "vss": m8.top + 0.6 + TRACK}
    m8.connect(m8_levels["vss"], m8_levels["d2"])
    m8.gate(m8_y - 0.45)

    # Cc units side by side, joined on both plates
    cc_x, cc_y = mirror_ring[2] + 3.0, 0.6
    unit = pcell(layout, "cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
    cc_pitch = CC_SIDE + 2.8
    for k in range(2):
        drawing.place(unit, cc_x + k * cc_pitch, cc_y)
    drawing.box(METAL5, cc_x + CC_SIDE, cc_y + 2, cc_x + cc_pitch, cc_y + 8)
    drawing.box(TOPMETAL1, cc_x + CC_SIDE - 1, cc_y + CC_SIDE - 8, cc_x + cc_pitch + 1, cc_y + CC_SIDE - 2)

    # cz from the top plates through a stack to Rz
    cz_x, cz_y = cc_x + 4.0, rz_top
    drawing.place(pcell(layout, "via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                  vt1_columns=1, vt1_rows=1), cz_x, cz_y)
    drawing.box(TOPMETAL1, cz_x - 0.82, cc_y + CC_SIDE - 3, cz_x + 0.82, cz_y)
    drawing.hline(METAL2, rz_mid, cz_x, rz_top)

    # out from the bottom plates to a stack left of the units
    x_out = cc_x - 1.8
    out_y = cc_y + 5.0
    drawing.place(pcell(layout, "via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), x_out, out_y)
    drawing.box(METAL5, x_out - 0.35, out_y - 1.5, cc_x, out_y + 1.5)

    # top band with the out run and the terminals
    band = max(pair_ring[3], source_well[3]) + 1.2
    top = band + 1.2 + TERMINAL
    terminals = {}

    def terminal(net, x):
        drawing.box(METAL3, x - TERMINAL / 2, top - TERMINAL, x + TERMINAL / 2, top)
        terminals.setdefault(net, []).append(db.Box(um(x - TERMINAL / 2), um(top - TERMINAL), um(x + TERMINAL / 2), um(top)))

    # out run along the top band
    x_out_terminal = x_inn + 3.0
    drawing.vline(METAL3, x_out, out_y, band)
    drawing.via2(x_out, band)
    drawing.hline(METAL2, x_out_terminal, x_out, band)
    drawing.via2(x_out_terminal, band)
    drawing.vline(METAL3, x_out_terminal, band, top - TERMINAL)
    terminal("out", x_out_terminal)
    m7 = sources["M7"]
    drawing.hline(METAL2, min(m7.x, x_out), max(m7.x + m7.width, x_out), levels["out"])
    drawing.hline(METAL2, right, x_out, m6_levels["out"])
    for level in (levels["out"], m6_levels["out"]):
        drawing.via2(x_out, level)

    # quad lines to their risers, inn to the left
    for lines in (pair_lines, mirror_lines):
        for net, heights in lines.items():
            for level in heights:
                if net == "inn":
                    drawing.hline(METAL2, x_inn, pair_box[2], level)
                    drawing.via2(x_inn, level)
                elif net == "vss":
                    drawing.hline(METAL2, ring_x + TIE / 2, mirror_box[2], level)
                    drawing.via1(ring_x + TIE / 2, level)
                elif net == "tail":
                    drawing.hline(METAL2, pair_ring[0] + TIE / 2, x_riser[net], level)
                    drawing.via1(pair_ring[0] + TIE / 2, level)
                    drawing.via2(x_riser[net], level)
                else:
                    box = pair_box if lines is pair_lines else mirror_box
                    drawing.hline(METAL2, box[0], max(x_riser[net], box[2]), level)
                    drawing.via2(x_riser[net], level)
    inn_heights = pair_lines["inn"]
    drawing.vline(METAL3, x_inn, min(inn_heights), top - TERMINAL)
    terminal("inn", x_inn)
    for net in ("d1", "d2"):
        drawing.vline(METAL3, x_riser[net], min(mirror_lines[net]), max(pair_lines[net]))
    drawing.vline(METAL3, x_riser["inp"], min(pair_lines["inp"]), top - TERMINAL)
    terminal("inp", x_riser["inp"])

    # vref's antenna diode under the inp riser, outside the pair's well and
    # thick oxide and 0.6 um above the mirror's tie ring (size and figures in
    # design/sections.py)
    side = values["sections"]["hiq"]["vref_diode_um"]
    diode_x, diode_y = x_riser["inp"], mirror_ring[3] + 0.6 + side / 2
    drawing.place(pcell(layout, "dantenna", w=f"{side}u", l=f"{side}u"), diode_x - side / 2, diode_y - side / 2)
    drawing.around(METAL1, diode_x, diode_y, 0.26)  # the PCell's Metal1 only covers its contact (M1.c1)
    metal1_to_metal3(drawing, diode_x, diode_y)
    drawing.vline(METAL3, diode_x, diode_y, min(pair_lines["inp"]))

    # tail to MT, d2 to M6's gate, Rz and M8
    drawing.vline(METAL3, x_riser["tail"], min(pair_lines["tail"]), max(pair_lines["tail"]))
    drawing.hline(METAL2, x_riser["tail"], sources["MT"].x + sources["MT"].width, levels["tail"])
    drawing.via2(x_riser["tail"], levels["tail"])
    drawing.vline(METAL3, x_riser["tail"], levels["tail"], max(pair_lines["tail"]))
    drawing.hline(METAL2, x_riser["d2"], rz_mid, m6_y - 0.45)
    drawing.via2(x_riser["d2"], m6_y - 0.45)
    drawing.vline(METAL3, x_riser["d2"], m6_y - 0.45, max(pair_lines["d2"]))
    drawing.hline(METAL2, x_riser["d2"], m8.strip(1), m8_levels["d2"])
    drawing.via2(x_riser["d2"], m8_levels["d2"])

    # ib to the gates, MB's drain and M9
    drawing.hline(METAL2, x_ib, row_right, row_y - 0.45)
    drawing.hline(METAL2, x_ib, sources["MB"].x + sources["MB"].width, levels["ib"])
    drawing.hline(METAL2, x_ib, m9.x + 0.34 + (IB_CAP["ng"] - 1) * m9.pitch + IB_CAP["l"] / 2, m9_y - 0.45)
    for level in (row_y - 0.45, levels["ib"], m9_y - 0.45):
        drawing.via2(x_ib, level)
    drawing.vline(METAL3, x_ib, row_y - 0.45, top - TERMINAL)
    terminal("ib", x_ib)

    # enb to M8's gate
    drawing.hline(METAL2, x_enb, m8.x + 0.34 + HOLD["l"] / 2, m8_y - 0.45)
    drawing.via2(x_enb, m8_y - 0.45)
    drawing.vline(METAL3, x_enb, m8_y - 0.45, top - TERMINAL)
    terminal("enb", x_enb)

    # vdd to the sources, M9 and the well tie
    drawing.hline(METAL2, x_vdd, row_right, levels["vdd"])
    drawing.hline(METAL2, x_vdd, m9.x + m9.width, m9_vdd)
    for level in (levels["vdd"], m9_vdd):
        drawing.via2(x_vdd, level)
    drawing.hline(METAL1, x_vdd, right, ntap_y + TIE / 2, width=0.6)
    metal1_to_metal3(drawing, x_vdd, ntap_y + TIE / 2)
    drawing.vline(METAL3, x_vdd, levels["vdd"], top - TERMINAL)
    terminal("vdd", x_vdd)

    # vss to the sources of M6 and M8 and the mirror ring
    drawing.hline(METAL2, x_vss, right + m6.width, m6_levels["vss"])
    drawing.hline(METAL2, x_vss, m8.strip(0), m8_levels["vss"])
    for level in (m6_levels["vss"], m8_levels["vss"]):
        drawing.via2(x_vss, level)
    metal1_to_metal3(drawing, x_vss, mirror_ring[3] - TIE / 2)
    drawing.vline(METAL3, x_vss, mirror_ring[3] - TIE / 2, top - TERMINAL)
    terminal("vss", x_vss)

    # lower-left corner to the origin
    corner = part.bbox().p1
    shift = db.Trans(-corner.x, -corner.y)
    part.transform(shift)
    terminals = {net: [box.transformed(shift) for box in boxes] for net, boxes in terminals.items()}
    return part, terminals

