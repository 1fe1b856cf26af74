"""Design values of both MFB sections and the netlists typed out from them.

Run from the project root: python3 design/sections.py [--check [--committed FILE]] [--netlists-only]
It writes cells/section_lowq.spice, cells/section_hiq.spice and
design/sections.json. With --check it only compares them with what it would
write, and exits 1 on a difference.
"""

import argparse
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

ROOT = pathlib.Path(__file__).resolve().parent.parent

EDGE_HZ = 20e3
POLYNOMIALS = {"lowq": "s^2+0.8466s+0.3563", "hiq": "s^2+0.3508s+1.0636"}

# Op-amp at typical, read from its open-loop bench (signoff sim ... opamp_ac --corner typ,
# schematic): A0 at 1 Hz and GBW from the gain at 100 kHz
OPAMP_A0 = 10 ** (93.71 / 20)
OPAMP_GBW_HZ = 9.823e6

# Bench source resistance that section A's R1 absorbs
SOURCE_OHM = 1e3

# cap_cmim unit, 24.2 x 24.2 um: 1.5 fF/um^2 plus 40 aF/um of edge
CAP_SIDE_UM = 24.2
CAP_UNIT_F = (CAP_SIDE_UM ** 2 * 1.5e-15 + 4 * CAP_SIDE_UM * 40e-18)
CAP_UNITS = {"lowq": (34, 8), "hiq": (224, 3)}

# MIM.gR allows 174,800 um^2 of MIM in a checked layout; we keep 3 % below it
MIM_BUDGET_UM2 = 169500.0
OPAMP_SCHEMATIC = ROOT / "cells" / "opamp.sch"

# rppd at typical, w = 0.5 um: sheet and both heads fitted to kit runs (l = 23, 44 and 66 um)
RPPD_WIDTH_UM = 0.5
RPPD_SHEET_OHM = 256.96
RPPD_HEADS_OHM = 140.6
RPPD_GRID_UM = 0.01

# Trim: R(code) = unit * (BASE_UNITS + code); the design value sits at CODE_CENTRE,
# which leaves a code to spare at both passive extremes
BASE_UNITS = 23
SEGMENT_UNITS = (1, 2, 4, 8)
CODE_CENTRE = 6.5

# Segment unit over the resistor's unit, with the base units shortened to keep R at the
# centre code. Section A's Q falls by 0.36 to 0.41 % from code 1 to 14 on transistors,
# while a single-pole op-amp model moves it by only 0.03 %, so steps that are longer
# in R1 and R2 and shorter in R3 turn Q up with the code at the same f0 and gain.
SEGMENT_SCALE = {"lowq": {"r1": 1.03, "r2": 1.03, "r3": 0.97}}

# switch cell of each section, sized for its resistors
SWITCHES = {"lowq": "tgate_lowq", "hiq": "tgate_hiq"}

# dantenna on vref, side of its square N+ area (um). C1's bottom plates give vref
# a metal-to-gate ratio of 365, over Ant.b's 200 without a diode and far under
# Ant.e's 20000 with one. 0.48 um gives 0.23 um^2, 44 % above Ant.g's 0.16 um^2.
# It leaks 0.76 nA at 1.8 V reverse and 105 C (the kit's diode model has no
# process corners), 76 nV across vref's 100 ohm source. Section A is not drawn yet.
VREF_DIODE_UM = {"hiq": 0.48}

# Wire and plate loads the schematic cannot show; section_hiq is drawn, so its
# extraction carries them instead
WIRE_LOADS_F = {
    "lowq": {"x": 150e-15, "y": 50e-15, "out": 100e-15, "vref": 0.1e-12},
    "hiq": {},
}

# resistor factors from the transistor-level pole fit (design/fit_sections.py)
CORRECTIONS = ROOT / "design" / "corrections.json"


# numpy and scipy releases move the designed values in their last digits
CHECK_REL_TOL = 1e-9


class DesignError(ValueError):
    pass


def unit_length_um(unit_ohm):
    body = unit_ohm - RPPD_HEADS_OHM
    length = body * (RPPD_WIDTH_UM + 0.006) / RPPD_SHEET_OHM
    return round(length / RPPD_GRID_UM) * RPPD_GRID_UM


def unit_ohm(length_um):
    return RPPD_SHEET_OHM * length_um / (RPPD_WIDTH_UM + 0.006) + RPPD_HEADS_OHM


def opamp_mim_um2(path=OPAMP_SCHEMATIC):
    """MIM area of the op-amp's cap_cmim devices, read from its schematic."""
    area = 0.0
    found = 0
    for line in path.read_text().splitlines():
        if "cap_cmim.sym" not in line:
            continue
        fields = dict(re.findall(r"(\w+)=([^\s}]+)", line))
        try:
            width, length = float(fields["w"]), float(fields["l"])
        except (KeyError, ValueError):
            raise DesignError(f"{path.name}: cannot read the size of {line.strip()[:60]}") from None
        count = int(fields.get("m", "1"))
        area += count * width * length * 1e12
        found += 1
    if not found:
        raise DesignError(f"{path.name}: no cap_cmim found")
    return area


def mim_total_um2(values):
    """Whole filter's MIM as drawn: both sections' units and both op-amps' Cc."""
    unit = CAP_SIDE_UM ** 2
    sections = sum((section["c1_units"] + section["c2_units"]) * unit for section in values["sections"].values())
    return sections + len(values["sections"]) * opamp_mim_um2()


def corrections():
    if not CORRECTIONS.exists():
        return {}
    return json.loads(CORRECTIONS.read_text()).get("factors", {})


def design():
    # Imported here because the fit needs scipy, which a planted fault's copy
    # may lack, while --netlists-only needs neither.
    from cascade import parse_polynomial, plan
    from mfb import predistort, resistor_roots, pick_smaller_r2, minimum_ratio

    sections = [parse_polynomial(name, text) for name, text in POLYNOMIALS.items()]
    result = {"edge_hz": EDGE_HZ, "opamp": {"a0": OPAMP_A0, "gbw_hz": OPAMP_GBW_HZ},
              "order": [], "sections": {}}
    for section, gain in plan(sections):
        c1_units, c2_units = CAP_UNITS[section.name]
        c1, c2 = c1_units * CAP_UNIT_F, c2_units * CAP_UNIT_F
        f0 = section.f0(EDGE_HZ)
        magnitude = abs(gain)
        ideal = pick_smaller_r2(resistor_roots(f0, section.q, magnitude, c1, c2))
        model = predistort(f0, section.q, magnitude, c1, c2, OPAMP_A0, OPAMP_GBW_HZ)
        factors = corrections().get(section.name, {})
        r1, r2, r3 = (value * factors.get(name, 1.0) for name, value in zip(("r1", "r2", "r3"), model))
        drawn = {"r1": r1 - (SOURCE_OHM if not result["order"] else 0.0), "r2": r2, "r3": r3}
        units = {}
        for name, value in drawn.items():
            unit = value / (BASE_UNITS + CODE_CENTRE)
            length = unit_length_um(unit)
            units[name] = {"length_um": length, "width_um": RPPD_WIDTH_UM, "unit_ohm": unit_ohm(length)}
            scale = SEGMENT_SCALE.get(section.name, {}).get(name)
            if scale is not None:
                base = unit * (BASE_UNITS + CODE_CENTRE * (1 - scale)) / BASE_UNITS
                units[name].update(length_um=unit_length_um(base), unit_ohm=unit_ohm(unit_length_um(base)),
                                   segment_length_um=unit_length_um(unit * scale),
                                   segment_ohm=unit_ohm(unit_length_um(unit * scale)))
        result["order"].append(section.name)
        result["sections"][section.name] = {
            "polynomial": POLYNOMIALS[section.name],
            "f0_hz": f0, "q": section.q, "gain": gain,
            "c1_units": c1_units, "c2_units": c2_units, "c1_f": c1, "c2_f": c2, "cap_side_um": CAP_SIDE_UM,
            "switch": SWITCHES[section.name],
            "ratio": c1 / c2, "ratio_needed": minimum_ratio(section.q, magnitude),
            "ideal_ohm": dict(zip(("r1", "r2", "r3"), ideal)),
            "model_ohm": dict(zip(("r1", "r2", "r3"), model)),
            "correction": {name: factors.get(name, 1.0) for name in ("r1", "r2", "r3")},
            "predistorted_ohm": {"r1": r1, "r2": r2, "r3": r3},
            "units": units,
        }
        if section.name in VREF_DIODE_UM:
            result["sections"][section.name]["vref_diode_um"] = VREF_DIODE_UM[section.name]
    result["trim"] = {"base_units": BASE_UNITS, "segment_units": list(SEGMENT_UNITS), "code_centre": CODE_CENTRE}
    result["mim_um2"] = mim_total_um2(result)
    result["mim_budget_um2"] = MIM_BUDGET_UM2
    if result["mim_um2"] > MIM_BUDGET_UM2:
        raise DesignError(f"MIM as drawn is {result['mim_um2']:.0f} um^2, over the {MIM_BUDGET_UM2:.0f} um^2 budget")
    return result


def resistor_chain(lines, name, start, end, length_um, switch, segment_um=None):
    """Base units, then segments of 8, 4, 2 and 1 units, the smallest at x.

    R1 and R2 run towards x and R3 away from it, so R3 is written from x.
    """
    base = f"w={RPPD_WIDTH_UM:g}e-6 l={length_um:.2f}e-6 b=0"
    segment = f"w={RPPD_WIDTH_UM:g}e-6 l={(segment_um or length_um):.2f}e-6 b=0"
    from_x = start == "x"
    count = 0

    def next_node():
        nonlocal count
        count += 1
        return f"{name}_{count}"

    pieces = [("b", None, BASE_UNITS)] + [(f"s{bit}", bit, SEGMENT_UNITS[bit]) for bit in (3, 2, 1, 0)]
    if from_x:
        pieces.reverse()
    order = "1, 2, 4, 8 units from x, then" if from_x else f"{BASE_UNITS} base units from {start}, then"
    tail = f"{BASE_UNITS} base units" if from_x else "8, 4, 2, 1 units to x"
    lines.append(f"* {name}: {order} {tail}")
    node = start
    remaining = sum(size for _, _, size in pieces)
    for label, bit, size in pieces:
        piece_start = node
        for index in range(size):
            remaining -= 1
            following = end if remaining == 0 else next_node()
            lines.append(f"XR{name}_{label}_{index + 1} {node} {following} vss rppd {segment if bit is not None else base}")
            node = following
        if bit is not None:
            lines.append(f"XS{name}_{bit} {piece_start} {node} t{bit} tb{bit} vdd_sw vss {switch}")


def netlist(name, values):
    """The section's subcircuit."""
    section = values["sections"][name]
    units = section["units"]
    cap = f"w={section['cap_side_um']:g}e-6 l={section['cap_side_um']:g}e-6"
    loads = WIRE_LOADS_F[name]
    cell = f"section_{name}"
    lines = [
        f"* {cell}: generated by design/sections.py from its design values, do not edit",
        f"* f0 {section['f0_hz']:.1f} Hz, Q {section['q']:.4f}, DC gain {section['gain']:.4f}",
    ]
    lines += [
        f".subckt {cell} in out vref ib enb t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd_sw vdd vss",
        "",
        "Xamp vref y out ib enb vdd vss opamp",
    ]
    if "vref_diode_um" in section:
        side = section["vref_diode_um"]
        lines.append(f"XDvref vss vref dantenna w={side:g}e-6 l={side:g}e-6")
    lines.append("")
    switch = section["switch"]
    resistor_chain(lines, "r1", "in", "x", units["r1"]["length_um"], switch, units["r1"].get("segment_length_um"))
    lines.append("")
    resistor_chain(lines, "r2", "out", "x", units["r2"]["length_um"], switch, units["r2"].get("segment_length_um"))
    lines.append("")
    resistor_chain(lines, "r3", "x", "y", units["r3"]["length_um"], switch, units["r3"].get("segment_length_um"))
    lines.append("")
    lines.append(f"* c1: {section['c1_units']} units from x to vref")
    for index in range(section["c1_units"]):
        lines.append(f"XC1_{index + 1} x vref cap_cmim {cap}")
    lines.append("")
    lines.append(f"* c2: {section['c2_units']} units from y to out")
    for index in range(section["c2_units"]):
        lines.append(f"XC2_{index + 1} y out cap_cmim {cap}")
    if loads:
        lines.append("")
        lines.append("* estimated wire and plate loads")
    for node, value in loads.items():
        lines.append(f"Cwire_{node} {node} vss {value * 1e15:.0f}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def outputs(values=None):
    """Every typed-out file; with values, only the netlists, from those values."""
    files = {}
    if values is None:
        values = design()
        files[ROOT / "design" / "sections.json"] = json.dumps(values, indent=2, sort_keys=True) + "\n"
    for name in values["order"]:
        files[ROOT / "cells" / f"section_{name}.spice"] = netlist(name, values)
    return files


def differences(committed, fresh, path="design"):
    """Every (relative difference, path) between two design records; a changed structure counts as inf."""
    if isinstance(fresh, dict):
        if not isinstance(committed, dict) or set(committed) != set(fresh):
            return [(float("inf"), path)]
        return [item for key in fresh for item in differences(committed[key], fresh[key], f"{path}.{key}")]
    if isinstance(fresh, list):
        if not isinstance(committed, list) or len(committed) != len(fresh):
            return [(float("inf"), path)]
        return [item for index, pair in enumerate(zip(committed, fresh))
                for item in differences(*pair, f"{path}[{index}]")]
    numbers = (int, float)
    if isinstance(fresh, numbers) and not isinstance(fresh, bool):
        if not isinstance(committed, numbers) or isinstance(committed, bool):
            return [(float("inf"), path)]
        scale = max(abs(committed), abs(fresh))
        return [(abs(committed - fresh) / scale if scale else 0.0, path)]
    return [] if committed == fresh else [(float("inf"), path)]


def check_design(committed_path, fresh, tolerance=CHECK_REL_TOL):
    """The largest relative difference and its path, or None when every value is within tolerance."""
    try:
        committed = json.loads(committed_path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{committed_path} is missing")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{committed_path} is not a design record: {error}")
    found = differences(committed, fresh)
    worst = max(found, default=(0.0, None))
    return worst if worst[0] > tolerance else None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="compare, write nothing")
    parser.add_argument("--committed", type=pathlib.Path, default=ROOT / "design" / "sections.json",
                        help="design record to check against (default design/sections.json)")
    parser.add_argument("--netlists-only", action="store_true",
                        help="type out the netlists from design/sections.json as it stands, without designing")
    arguments = parser.parse_args()
    stale = []
    try:
        if arguments.netlists_only:
            values = json.loads((ROOT / "design" / "sections.json").read_text())
            files = outputs(values)
        else:
            files = outputs()
            values = json.loads(files[ROOT / "design" / "sections.json"])
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"MIM as drawn: {values['mim_um2']:.0f} of {MIM_BUDGET_UM2:.0f} um^2")
    record = ROOT / "design" / "sections.json"
    for path, text in files.items():
        if arguments.check and path == record:
            try:
                worst = check_design(arguments.committed, json.loads(text))
            except DesignError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            if worst:
                stale.append(f"{arguments.committed} ({worst[1]} differs by {worst[0]:.3g} relative, "
                             f"tolerance {CHECK_REL_TOL:g})")
        elif arguments.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.relative_to(ROOT))
        else:
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")
    if stale:
        print("out of date: " + ", ".join(str(path) for path in stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
