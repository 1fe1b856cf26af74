# LU.b, wide-metal spacing and section B's resistor centroids, measured on a GDS

import argparse
import itertools
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXT = (63, 0)
POLYRES = (128, 0)

TIE_REACH = 20.0
CENTROID_SPREAD = 0.5
RESISTORS = ("r1", "r2", "r3")

# rule, width above, run above, space (um)
WIDE_METAL = {
    "Metal1": ((8, 0), (("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6))),
    "Metal2": ((10, 0), (("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6))),
    "Metal3": ((30, 0), (("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6))),
    "Metal4": ((50, 0), (("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6))),
    "Metal5": ((67, 0), (("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6))),
    "TopMetal2": ((134, 0), (("TM2.bR", 5.0, 50.0, 5.0),)),
}


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{len(tops)} top cells in {path}, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise CannotRun(f"top cell {top.name} of {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(box, dbu):
    return f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}; {box.right * dbu:.2f}, {box.top * dbu:.2f}) um"


def reach(ties, radius):
    # The disk is a 128-gon inside the circle, so at 20 um it falls short by 6 nm
    # at most and errs on the strict side.
    points = 128
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])
    return ties.minkowski_sum(disk).merged()


def farthest(areas, ties):
    # smallest reach that covers every area, to 10 nm
    bounds = areas.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(bounds.width(), bounds.height()))
    while high - low > 10:
        middle = (low + high) // 2
        if (areas - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top):
    dbu = layout.dbu
    activ, psd, nwell = (shapes(layout, top, layer) for layer in (ACTIV, PSD, NWELL))

    # The gate stays part of its N+ area, as in the kit's deck. Resistor
    # bodies have no Activ, so their pSD and contacts make no tie.
    nplus = activ - psd - nwell
    taps = (activ & psd) - nwell
    ties = taps.interacting(shapes(layout, top, CONT) & taps)

    if nplus.is_empty():
        return True, "LU.b: pass (no N+ area outside a well)", []
    if ties.is_empty():
        return False, f"LU.b: FAIL, {counted(nplus.count(), 'N+ area')} and no substrate tie", [
            f"N+ at {place(area.bbox(), dbu)}" for area in nplus.each()]

    distance = farthest(nplus, ties) * dbu
    beyond = nplus - reach(ties, round(TIE_REACH / dbu))
    if beyond.is_empty():
        areas = counted(nplus.count(), "N+ area")
        return True, f"LU.b: pass ({areas}, farthest {distance:.1f} um from a tie)", []
    return False, (f"LU.b: FAIL, {counted(beyond.count(), 'N+ piece')} over {TIE_REACH:g} um from a tie"
                   f" (farthest {distance:.1f} um)"), [
        f"N+ at {place(piece.bbox(), dbu)}" for piece in beyond.each()]


def check_wide_metal(layout, top):
    dbu = layout.dbu
    violations = []
    for name, (layer, rules) in WIDE_METAL.items():
        metal = shapes(layout, top, layer)
        for rule, width, run, space in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # Shielding must be off, because a wide part lies on its own metal
            # and shields it, so two wide lines facing each other would go
            # unseen (the kit's deck has this gap). Each gap is then found from
            # both sides, so gaps are keyed by their box.
            pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                           min_projection=round(run / dbu) + 1, shielded=False)
            gaps = {}
            for pair in pairs.each():
                gaps[pair.bbox()] = min(pair.distance(), gaps.get(pair.bbox(), pair.distance()))
            for box, gap in sorted(gaps.items(), key=lambda item: (item[0].left, item[0].bottom)):
                violations.append(f"{name} {rule} at {place(box, dbu)}: {gap * dbu:.3f} um, "
                                  f"needs {space:g} um")

    if not violations:
        return True, "wide-metal spacing: pass", []
    return False, f"wide-metal spacing: FAIL, {counted(len(violations), 'violation')}", violations


def check_centroids(layout, top):
    dbu = layout.dbu
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*TEXT)))
    bodies = shapes(layout, top, POLYRES)
    units = {name: [] for name in RESISTORS}
    problems = []

    # The kit's rppd PCell writes its own "rppd r=..." at the body's centre
    # too, and other PCells label themselves off the bodies (nmosHV, sub!).
    for text in texts.interacting(bodies).each():
        position = (text.x * dbu, text.y * dbu)
        if text.string in units:
            units[text.string].append(position)
        elif text.string != "dummy" and not text.string.startswith("rppd r="):
            problems.append(f"unknown text '{text.string}' on a unit at ({position[0]:.2f}, {position[1]:.2f}) um")
    for text in texts.not_interacting(bodies).each():
        if text.string in units or text.string == "dummy":
            problems.append(f"'{text.string}' at ({text.x * dbu:.2f}, {text.y * dbu:.2f}) um lies on no rppd body")

    centroids = {}
    for name, points in units.items():
        if points:
            centroids[name] = tuple(sum(axis) / len(points) for axis in zip(*points))
        else:
            problems.append(f"{name} has no units")
    spread = max((math.dist(a, b) for a, b in itertools.combinations(centroids.values(), 2)), default=0.0)
    if spread > CENTROID_SPREAD:
        problems.append(f"spread {spread:.2f} um exceeds {CENTROID_SPREAD:g} um")

    figures = [f"{name} ({x:.2f}, {y:.2f})" for name, (x, y) in centroids.items()]
    if len(centroids) > 1:
        figures.append(f"spread {spread:.2f} um")
    summary = f" ({', '.join(figures)})" if figures else ""
    return not problems, f"centroids: {'FAIL' if problems else 'pass'}{summary}", problems


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b, wide-metal spacing and resistor centroids.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except CannotRun as error:
        print(f"rules: FAIL, {error}")
        return 2

    passed = True
    for check in (check_latchup, check_wide_metal, check_centroids):
        ok, line, details = check(layout, top)
        print(line)
        for detail in details:
            print(f"  {detail}")
        passed = passed and ok
    print("rules: pass" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
