"""Response bench: trim search at 27 C and 3.3 V, then edge, ripple, attenuation and section poles.

Run by signoff as a command bench. The search measures the edge and both
sections' pole pairs at all 16 codes, checks that every step lowers the edge by
about what R(code) predicts, and takes the code nearest 20.06 kHz. A second
ngspice run (same header, so the same mismatch draw) repeats that code at 27 C
and 3.3 V, and fails if its edge moved, before it measures at the supply and
temperature of the run.

In a mismatch sample only the ripple row is judged, so the search bisects the
codes instead (the edge falls with the code) and prints the response figures
alone; the code sweep's own rows run without mismatch.
"""

import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError, ngspice, report, setting  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.poles import dominant_pair  # noqa: E402
from measure.response import attenuation_db, edge_hz, ripple_db  # noqa: E402
from measure.table import read_complex  # noqa: E402
from measure.trim import step_ratios  # noqa: E402

TARGET_HZ = 20.06e3
SEARCH_VDD = 3.3
SEARCH_TEMP = 27
CODES = range(16)
REPEAT_TOLERANCE = 1e-5

# codes that the corners may use: one to spare at each end
USED_CODES = range(1, 15)

# sweeps: the search edge, the rows, the pole fit
SEARCH_SWEEP = "dec 400 10k 40k"
FINAL_SWEEPS = {"low": "dec 50 10 15k", "edge": "dec 400 15k 25k", "high": "dec 50 25k 100k"}
FIT_SWEEP = "dec 25 200 200k"

# live bias: source-gate voltage of each op-amp's ib diode
LIVE_VSG = (0.5, 1.6)

DECK = """Venquad response {title}
.include {header}
.include {netlist}
.include {root}/cells/venquad.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 {half}
Rref ref_source vref 100
Vin in_source 0 dc {half} ac 1
Rin in_source vin 1k
Vtrim3 trim3_source 0 0
Vtrim2 trim2_source 0 0
Vtrim1 trim1_source 0 0
Vtrim0 trim0_source 0 0
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

Xdut vin vref vout trim3 trim2 trim1 trim0 vdd vss venquad
Cload vout vss 5p

* Floating extracted nets made the operating point fall back to a transient
* one; 10 Tohm from every node moves the edge by under 1e-5.
.option rshunt=1e13
.nodeset v(xdut.xbias.vbn)={vbn} v(xdut.xbias.vbp)={vbp}

.control
set num_threads=1
save v(vdd) v(xdut.ib_a) v(xdut.ib_b) v(xdut.mid) v(vout)
{steps}
.endc
.end
"""


# ngspice keeps every op and ac as a plot until it is destroyed. The deck saves
# only the nodes read here and each step destroys its plots once written out,
# because the 16-code search otherwise grew to 1.9 GB.
def code_step(name, code, vdd, temp, sweeps):
    """Control lines that set one code, supply and temperature, check the bias and run each sweep."""
    lines = [f"option temp={temp}", f"alter Vdd dc={vdd}", f"alter Vref dc={vdd / 2}", f"alter Vin dc={vdd / 2}"]
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"alter Vtrim{bit} dc={level}")
    lines += [
        "op",
        "let vsg_a = v(vdd) - v(xdut.ib_a)",
        "let vsg_b = v(vdd) - v(xdut.ib_b)",
        f"if vsg_a < {LIVE_VSG[0]} | vsg_a > {LIVE_VSG[1]} | vsg_b < {LIVE_VSG[0]} | vsg_b > {LIVE_VSG[1]}",
        f"  echo \"error: bias not live at code {code}, {vdd} V, {temp} C: vsg_a $&vsg_a vsg_b $&vsg_b\"",
        "  quit 1",
        "end",
        "destroy all",
    ]
    for suffix, (sweep, vectors) in sweeps.items():
        lines += [f"ac {sweep}", f"wrdata {name}_{suffix}.txt {vectors}", "destroy all"]
    return "\n".join(lines)


def simulate(folder, title, steps, environment, vdd):
    deck = DECK.format(title=title, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                       root=ROOT, vdd=SEARCH_VDD, half=SEARCH_VDD / 2, steps="\n".join(steps),
                       vbn=0.9, vbp=vdd - 1.1)
    path = folder / f"{title}.sp"
    path.write_text(deck)
    ngspice(folder, path, title, transient_op=False)


def check_repeat(first, again, what):
    if abs(again / first - 1) > REPEAT_TOLERANCE:
        raise BenchError(f"{what} gave {first:.2f} Hz, then {again:.2f} Hz: the mismatch draw changed")


def gain_db(folder, name):
    freq, data = read_complex(folder / f"{name}.txt", ["vout"])
    return freq, 20 * np.log10(np.abs(data["vout"]))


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
    chosen = min(CODES, key=lambda code: abs(edges[code] - TARGET_HZ))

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
    """Bisecting search and the response figures of one mismatch sample."""
    edges = {}

    def edge_at(code):
        if code not in edges:
            name = f"search_{code}"
            simulate(folder, name, [code_step(name, code, SEARCH_VDD, SEARCH_TEMP, {"edge": search["edge"]})],
                     environment, SEARCH_VDD)
            edges[code] = edge_hz(*gain_db(folder, f"{name}_edge"))
        return edges[code]

    low, high = CODES[0], CODES[-1]
    if edge_at(high) > TARGET_HZ:
        chosen = high
    elif edge_at(low) < TARGET_HZ:
        chosen = low
    else:
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if edge_at(middle) > TARGET_HZ else (low, middle)
        chosen = min((low, high), key=lambda code: abs(edges[code] - TARGET_HZ))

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
