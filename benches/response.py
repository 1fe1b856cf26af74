"""Response bench: trim search at 27 C and 3.3 V, then edge, ripple, attenuation and section poles.

Run by signoff as a command bench. The search measures the edge and both
sections' pole pairs at all 16 codes, checks that every step lowers the edge by
about what R(code) predicts, and takes the code nearest 20.06 kHz. A second
ngspice run (same header, so the same mismatch draw) repeats that code at 27 C
and 3.3 V, and fails if its edge moved, before it measures at the supply and
temperature of the run.

The code is picked by the bisection of benches/search.py, which every
trimmed bench runs for itself. Here it reads the edges of the full sweep. In
a mismatch sample only the ripple row is judged, so the search simulates the
five or so codes that the bisection asks for and the bench prints the
response figures alone; the code sweep's own rows run without mismatch.
"""

import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import report, setting  # noqa: E402
from benches.search import (CODES, SEARCH_SWEEP, SEARCH_TEMP, SEARCH_VDD, TARGET_HZ, check_repeat,  # noqa: E402
                            code_step, gain_db, search_code, simulate)
from measure import MeasureError  # noqa: E402
from measure.poles import dominant_pair  # noqa: E402
from measure.response import attenuation_db, edge_hz, ripple_db  # noqa: E402
from measure.table import read_complex  # noqa: E402
from measure.trim import pick_code, step_ratios  # noqa: E402

# codes that the corners may use: one to spare at each end
USED_CODES = range(1, 15)

# sweeps: the rows and the pole fit
FINAL_SWEEPS = {"low": "dec 50 10 15k", "edge": "dec 400 15k 25k", "high": "dec 50 25k 100k"}
FIT_SWEEP = "dec 25 200 200k"


def final_gain_db(folder, name):
    """The final sweeps joined: coarse below 15 kHz and above 25 kHz, fine between."""
    parts = [gain_db(folder, f"{name}_{part}") for part in FINAL_SWEEPS]
    freq = np.concatenate([part[0] for part in parts])
    gain = np.concatenate([part[1] for part in parts])
    freq, keep = np.unique(freq, return_index=True)
    return freq, gain[keep]


def final_sweeps():
    return {part: (sweep, "v(vout)") for part, sweep in FINAL_SWEEPS.items()}


def section_pairs(folder, name):
    """(f0, Q, DC gain) of section A (mid over the source) and section B (vout over mid)."""
    freq, data = read_complex(folder / f"{name}.txt", ["mid", "vout"])
    return dominant_pair(freq, data["mid"]), dominant_pair(freq, data["vout"] / data["mid"])


def spread_pct(values):
    return 100 * (max(values) / min(values) - 1)


def main():
    environment, folder = setting(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP"))
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    design = json.loads((ROOT / "design" / "sections.json").read_text())
    base_units = design["trim"]["base_units"]
    q_design = {name: design["sections"][name]["q"] for name in ("lowq", "hiq")}

    search = {"edge": (SEARCH_SWEEP, "v(vout)"), "fit": (FIT_SWEEP, "v(xdut.mid) v(vout)")}
    if "_mismatch" in pathlib.Path(environment["SIGNOFF_HEADER"]).read_text():
        return sample(folder, environment, vdd, temp, search)

    # search at 27 C and 3.3 V, all codes and the first again
    order = list(CODES) + [CODES[0]]
    steps = [code_step(f"search_{index}", code, SEARCH_VDD, SEARCH_TEMP, search) for index, code in enumerate(order)]
    simulate(folder, "search", steps, environment, SEARCH_VDD)
    edges = [edge_hz(*gain_db(folder, f"search_{index}_edge")) for index in range(len(order))]
    check_repeat(edges[0], edges[-1], f"code {order[0]} in the search")
    edges = edges[:-1]
    pairs = [section_pairs(folder, f"search_{code}_fit") for code in CODES]
    chosen, _ = pick_code(lambda code: edges[code], CODES, TARGET_HZ)

    # chosen code again in a fresh run, then at the run's own supply and temperature
    steps = [code_step("repeat", chosen, SEARCH_VDD, SEARCH_TEMP, {"edge": search["edge"]}),
             code_step("final", chosen, vdd, temp, dict(final_sweeps(), fit=(FIT_SWEEP, "v(xdut.mid) v(vout)")))]
    simulate(folder, "measure", steps, environment, vdd)
    repeat = edge_hz(*gain_db(folder, "repeat_edge"))
    check_repeat(edges[chosen], repeat, f"code {chosen} in the search and the measuring run")
    freq, gain = final_gain_db(folder, "final")
    edge = edge_hz(freq, gain)
    (f0_a, q_a, _), (f0_b, q_b, _) = section_pairs(folder, "final_fit")

    print(f"trim_code = {chosen}")
    print(f"search_edge_khz = {edges[chosen] / 1e3:.4f}")
    ratios = step_ratios(edges, base_units)
    print(f"trim_step_error_pct = {max(abs(ratio - 1) for ratio in ratios) * 100:.2f}")
    print(f"trim_step_ratio_min = {min(ratios):.3f}")
    print(f"trim_step_ratio_max = {max(ratios):.3f}")
    split = [pairs[code][0][0] / pairs[code][1][0] for code in USED_CODES]
    print(f"trim_f0_split_pct = {spread_pct(split):.3f}")
    print(f"trim_q_move_pct = {max(spread_pct([pairs[code][k][1] for code in USED_CODES]) for k in (0, 1)):.3f}")
    print(f"edge_khz = {edge / 1e3:.4f}")
    print(f"ripple_db = {ripple_db(freq, gain, edge):.4f}")
    print(f"atten60_db = {attenuation_db(freq, gain):.3f}")
    print(f"dc_gain_db = {gain[0]:.4f}")
    print(f"f0_a_khz = {f0_a / 1e3:.4f}")
    print(f"q_a = {q_a:.4f}")
    print(f"f0_b_khz = {f0_b / 1e3:.4f}")
    print(f"q_b = {q_b:.4f}")
    q_errors = [100 * (q_a / q_design["lowq"] - 1), 100 * (q_b / q_design["hiq"] - 1)]
    print(f"q_error_pct = {max(abs(error) for error in q_errors):.3f}")
    (folder / "search_codes.txt").write_text("code edge_hz f0_a_hz q_a f0_b_hz q_b\n" + "".join(
        f"{code} {edges[code]:.3f} {pairs[code][0][0]:.3f} {pairs[code][0][1]:.5f} "
        f"{pairs[code][1][0]:.3f} {pairs[code][1][1]:.5f}\n" for code in CODES))


def sample(folder, environment, vdd, temp, search):
    """The searched code and the response figures of one mismatch sample."""
    chosen, edges = search_code(folder, environment)
    steps = [code_step("repeat", chosen, SEARCH_VDD, SEARCH_TEMP, {"edge": search["edge"]}),
             code_step("final", chosen, vdd, temp, final_sweeps())]
    simulate(folder, "measure", steps, environment, vdd)
    repeat = edge_hz(*gain_db(folder, "repeat_edge"))
    check_repeat(edges[chosen], repeat, f"code {chosen} in the search and the measuring run")
    freq, gain = final_gain_db(folder, "final")
    edge = edge_hz(freq, gain)
    print(f"trim_code = {chosen}")
    print(f"search_edge_khz = {edges[chosen] / 1e3:.4f}")
    print(f"edge_khz = {edge / 1e3:.4f}")
    print(f"ripple_db = {ripple_db(freq, gain, edge):.4f}")
    print(f"atten60_db = {attenuation_db(freq, gain):.3f}")
    print(f"dc_gain_db = {gain[0]:.4f}")


if __name__ == "__main__":
    report(main, [MeasureError])
