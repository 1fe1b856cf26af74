"""Long mismatch budget: 10,000 model draws at each corner (make mismatch-budget)."""

import argparse
import csv
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.search import TARGET_HZ  # noqa: E402
from measure.response import edge_hz, ripple_db  # noqa: E402
from model.venquad import (RESISTORS, SEARCH_GRID, SECTIONS, Blocks, Filter, ModelError, band_grid,  # noqa: E402
                           grid, read_filter, transfers)

CORNERS = ("typ", "slow", "fast")
DRAWS = 10000
SEED = 20261224
CHUNK = 500
RIPPLE_LIMIT_DB = 0.8
EDGE_LIMITS_KHZ = (19.2, 20.8)
OFFSET_LIMIT_MV = 3.0
MODELS = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models")
RUN_FOLDER = ROOT / "build" / "signoff" / "venquad.sim.model" / "spec" / "model"
RECORD = ROOT / "doc" / "mismatch_budget.rst"

SIGNOFF_VALUES = ROOT / "build" / "signoff" / "venquad" / "spec" / "values.csv"


def kit_local_variation(pdk_root):
    """rppd: relative rsh sigma (% um) and absolute W and L sigmas (um^1.5); cap_cmim: area sigma (um)."""
    models = pathlib.Path(pdk_root) / MODELS
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    block = re.search(r"^\.subckt rppd .*?^\.ends rppd", resistors, re.M | re.S)
    capacitors = (models / "capacitors_mod_mismatch.lib").read_text()
    cap = re.search(r"^\.subckt cap_cmim .*?cap_carea_mm='agauss\(1, ([0-9.]+)", capacitors, re.M | re.S)
    if not block or not cap:
        raise ModelError("the kit's mismatch libraries hold no rppd or cap_cmim local variation")
    values = dict(re.findall(r"\+(smm_\w+)=([0-9.]+)", block.group(0)))
    return {"rsh_pct_um": float(values["smm_rsh"]), "w_um": float(values["smm_w"]),
            "l_um": float(values["smm_l"]), "cap_um": float(cap.group(1))}


def unit_sigma(key, kind, kit):
    width, length = (float(value) for value in key.split("x"))
    if kind == "cap":
        return kit["cap_um"] / np.sqrt(width * length)
    width += 0.006
    return np.sqrt((0.01 * kit["rsh_pct_um"]) ** 2 / (width * length) + kit["w_um"] ** 2 / length / width ** 2
                   + kit["l_um"] ** 2 / width / length ** 2)


def draw_units(random, sections, kit, count):
    """Relative factor of every unit, shaped (draws, 1, units) so that frequency broadcasts."""
    draws = {}
    for name, section in sections.items():
        draws[name] = {}
        for label in RESISTORS:
            sigma = np.array([unit_sigma(key, "rppd", kit) for key in section.resistors[label].units()])
            draws[name][label] = 1 + sigma * random.standard_normal((count, 1, sigma.size))
        for label, keys in (("c1", section.c1), ("c2", section.c2)):
            sigma = np.array([unit_sigma(key, "cap", kit) for key in keys])
            draws[name][label] = 1 + sigma * random.standard_normal((count, 1, sigma.size))
    return draws


def gains_db(sections, blocks, code, draws, freq):
    return 20 * np.log10(np.abs(Filter(sections, blocks, code, draws=draws).response(freq)))


def pole_pair(values):
    """f0 and Q of a section with an ideal op-amp, from its drawn R and C."""
    g1, g2, g3 = 1 / values.r1, 1 / values.r2, 1 / values.r3
    w0 = np.sqrt(g2 * g3 / (values.c1 * values.c2))
    return np.ravel(w0 / (2 * np.pi)), np.ravel(w0 * values.c1 / (g1 + g2 + g3))


def budget(sections, search, own, kit, random, count, nominal_code):
    """Edge and ripple at each draw's code, and each section's f0 and Q at the corner's own code."""
    draws = draw_units(random, sections, kit, count)
    search_freq = grid(*SEARCH_GRID)
    edges = np.array([[edge_hz(search_freq, row) for row in gains_db(sections, search, code, draws, search_freq)]
                      for code in range(16)])
    codes = np.argmin(np.abs(edges - TARGET_HZ), axis=0)
    freq = band_grid()
    edge = np.empty(count)
    ripple = np.empty(count)
    for code in np.unique(codes):
        chosen = np.nonzero(codes == code)[0]
        subset = {name: {label: value[chosen] for label, value in part.items()} for name, part in draws.items()}
        model = Filter(sections, own, int(code), draws=subset)
        for index, row in zip(chosen, 20 * np.log10(np.abs(model.response(freq)))):
            edge[index] = edge_hz(freq, row)
            ripple[index] = ripple_db(freq, row, edge[index])
    nominal = Filter(sections, own, nominal_code, draws=draws)
    poles = {name: pole_pair(nominal.values[name]) for name in SECTIONS}
    return edge, ripple, codes, poles


def output_offsets(sections, own, random, count):
    """Each op-amp's offset through its section's DC noise gain and the DC gain after it."""
    nominal = Filter(sections, own, 6)
    total = np.zeros(count)
    for name in SECTIONS:
        gain = own.amplifiers[name].gain(0j)
        signal, _, _, amp = transfers(0j, nominal.values[name], gain)
        total = total * np.real(signal) + own.offset_sigma_v[name] * np.real(amp) * random.standard_normal(count)
    return total


def run_model_bench(corners):
    """All corners in one call, because each call empties the bench's run folder."""
    command = ["signoff", "sim", "signoff/venquad.toml", "model", "--corner", ",".join(corners),
               "-j", str(len(corners))]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise ModelError("the model bench failed")


def corner_budget(corner, sections, kit, draws):
    path = RUN_FOLDER / corner / "model_blocks.json"
    if not path.exists():
        raise ModelError(f"{path} is missing: the model bench wrote no blocks at {corner}")
    record = json.loads(path.read_text())
    blocks = {label: Blocks.from_dict(value) for label, value in record["blocks"].items()}
    own = blocks.get("own", blocks["search"])
    random = np.random.default_rng([SEED, CORNERS.index(corner)])
    parts = [budget(sections, blocks["search"], own, kit, random, min(CHUNK, draws - start), record["code"])
             for start in range(0, draws, CHUNK)]
    edge, ripple, codes = (np.concatenate(values) for values in list(zip(*parts))[:3])
    poles = {name: tuple(np.concatenate([part[3][name][which] for part in parts]) for which in (0, 1))
             for name in SECTIONS}
    offset = output_offsets(sections, own, random, draws)
    return {"corner": corner, "nominal_code": record["code"], "edge_khz": edge / 1e3, "ripple_db": ripple,
            "codes": codes, "poles": poles, "offset_mv": 1e3 * offset, "model_offset_sigma_mv": 1e3 * Filter(sections, own, 6)
            .offset_sigma_v()}


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def transistor_figures():
    """Ripple and offset of the 40-sample mismatch set at typ, from the last make signoff."""
    if not SIGNOFF_VALUES.exists():
        raise ModelError(f"{SIGNOFF_VALUES} is missing: run make signoff first, for the transistor figures")
    with SIGNOFF_VALUES.open() as handle:
        rows = list(csv.DictReader(handle))
    ripple = [float(row["value"]) for row in rows if row["row"] == "ripple_mismatch"]
    offset = [float(row["value"]) for row in rows if row["row"] == "offset" and "sigma" in row["where"]]
    if len(ripple) < 2 or len(offset) != 1:
        raise ModelError(f"{SIGNOFF_VALUES} holds no mismatch set for ripple_mismatch or no offset sigma")
    return {"samples": len(ripple), "ripple_max_db": max(ripple), "offset_sigma_mv": offset[0]}


def write_record(results, draws):
    transistors = transistor_figures()
    rows = []
    for result in results:
        ripple, edge, offset = result["ripple_db"], result["edge_khz"], result["offset_mv"]
        edge_ok = (edge >= EDGE_LIMITS_KHZ[0]) & (edge <= EDGE_LIMITS_KHZ[1])
        rows.append([result["corner"], f"{np.mean(ripple):.3f}", f"{np.percentile(ripple, 99.87):.3f}",
                     f"{ripple.max():.3f}", f"{100 * np.mean(ripple <= RIPPLE_LIMIT_DB):.2f}",
                     f"{edge.min():.3f} to {edge.max():.3f}", f"{np.std(edge):.3f}",
                     f"{100 * np.mean(edge_ok):.2f}", f"{np.std(offset):.3f}",
                     f"{100 * np.mean(np.abs(offset) <= OFFSET_LIMIT_MV):.2f}",
                     f"{result['codes'].min()} to {result['codes'].max()}"]
                    + [f"{100 * np.std(values) / np.mean(values):.3f}" for name in SECTIONS
                       for values in result["poles"][name]])
    header = ["corner", "ripple mean (dB)", "ripple 99.87 % (dB)", "ripple max (dB)", "ripple yield (%)",
              "edge (kHz)", "edge sigma (kHz)", "edge yield (%)", "offset sigma (mV)", "offset within 3 mV (%)",
              "codes", "f0 A sigma (%)", "Q A sigma (%)", "f0 B sigma (%)", "Q B sigma (%)"]
    text = f"""..
   generated by model/budget.py (make mismatch-budget), do not edit

Mismatch budget
===============

{draws} draws of the model at each corner, with the blocks of that corner's
model bench run (signoff sim signoff/venquad.toml model --corner CORNER, the
extracted section_hiq). Each rppd and cap_cmim unit takes the kit's local
variation for its size, and each op-amp an input offset drawn from its sigma
(from its devices' gm and the kit's MOS coefficients). Every draw picks its
own code at 27 C and 3.3 V, nearest {TARGET_HZ / 1e3:.2f} kHz, and is measured at the
corner's supply and temperature. Yield counts draws with ripple at most
{RIPPLE_LIMIT_DB} dB, the edge within {EDGE_LIMITS_KHZ[0]} to {EDGE_LIMITS_KHZ[1]} kHz, and the output offset within
{OFFSET_LIMIT_MV:g} mV (the specification gives the offset as a sigma of at most 3 mV). The f0
and Q spreads are those of each section's drawn R and C with an ideal op-amp,
at the code that the corner picks without mismatch.

{table(rows, header)}

The transistor figures of the same kind come from the {transistors['samples']}-sample mismatch set
of the last ``make signoff`` at typ (section_hiq extracted): ripple at most
{transistors['ripple_max_db']:.3f} dB and an output offset sigma of {transistors['offset_sigma_mv']:.2f} mV. The specification's
mismatch set runs at typ only, so slow and fast have no transistor figures
beside the model's.
"""
    RECORD.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--reuse", action="store_true", help="use the model bench's last run at each corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    arguments = parser.parse_args()
    kit = kit_local_variation(os.environ.get("PDK_ROOT", "/opt/pdk"))
    transistor_figures()
    sections = read_filter()
    results = []
    if not arguments.reuse:
        run_model_bench(arguments.corners)
    for corner in arguments.corners:
        results.append(corner_budget(corner, sections, kit, arguments.draws))
        result = results[-1]
        print(f"{corner}: ripple max {result['ripple_db'].max():.3f} dB, edge {result['edge_khz'].min():.3f} "
              f"to {result['edge_khz'].max():.3f} kHz, offset sigma {np.std(result['offset_mv']):.3f} mV", flush=True)
    write_record(results, arguments.draws)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
