"""Trim search: the code whose edge at 27 C and 3.3 V lies nearest the target, as the product is trimmed."""

import pathlib

import numpy as np

from benches.command import BenchError, ngspice
from measure.response import edge_hz
from measure.table import read_complex
from measure.trim import pick_code

ROOT = pathlib.Path(__file__).resolve().parent.parent

TARGET_HZ = 20.06e3
SEARCH_VDD = 3.3
SEARCH_TEMP = 27
CODES = range(16)
REPEAT_TOLERANCE = 1e-5
SEARCH_SWEEP = "dec 400 10k 40k"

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
* each step sets its code on the pins' held levels
.param code=0
.include {root}/benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

* Floating extracted nets made the operating point fall back to a transient
* one; 10 Tohm from every node moves the edge by under 1e-5.
.option rshunt=1e13
.nodeset v(xdut.xbias.vbn)={vbn} v(xdut.xbias.vbp)={vbp}
.nodeset v(xdut.en_on)={vdd} v(xdut.enb)=0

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


def search_edge(folder, environment, code):
    """The edge of one code at 27 C and 3.3 V, in a run of its own."""
    name = f"search_{code}"
    simulate(folder, name, [code_step(name, code, SEARCH_VDD, SEARCH_TEMP, {"edge": (SEARCH_SWEEP, "v(vout)")})],
             environment, SEARCH_VDD)
    return edge_hz(*gain_db(folder, f"{name}_edge"))


def search_code(folder, environment):
    """The trimmed code of this run's process, passives and mismatch draw, and the edges it measured."""
    return pick_code(lambda code: search_edge(folder, environment, code), CODES, TARGET_HZ)
