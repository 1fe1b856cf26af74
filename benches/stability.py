"""Stability bench: loop gain of each op-amp inside its section, by Tian probe.

Run by signoff as a command bench. The product netlist holds no probe, so the
bench copies each section from $SIGNOFF_NETLIST (schematic or extracted) and
splits the op-amp's output from the section's out net in the copy: the op-amp
side (its output devices and compensation capacitor) moves to a new port drive,
while R2, C2, the load and the wiring stay on out. The probe sits between them.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError, ngspice, report, setting  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.loop import margins, tian  # noqa: E402
from measure.table import read_complex  # noqa: E402

SECTIONS = ("lowq", "hiq")

DECK = """Venquad loop gain of each op-amp in its section
.include {header}
.include {netlist}
.include loops.spice
.include {root}/cells/venquad.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 {half}
Vin in_source 0 {half}

.param code=6
.include {root}/benches/pins.spice

* section A probed, loaded by a real section B
Rref_a ref_source vref_a 100
Rin_a in_source vin_a 1k
Xbias_a ib_a1 ib_b1 en_ona enba vdd vss bias
Xtrim_a trim3 trim2 trim1 trim0 en t3a t2a t1a t0a tb3a tb2a tb1a tb0a en_ona enba vdd_swa vdd vss control
Xlowq_a vin_a mid_a drive_a vref_a ib_a1 enba t3a t2a t1a t0a tb3a tb2a tb1a tb0a vdd_swa vdd vss loop_lowq
Vprobe_a mid_a drive_a dc 0 ac 1
Iprobe_a 0 mid_a dc 0 ac 0
Xhiq_a mid_a vout_a vref_a ib_b1 enba t3a t2a t1a t0a tb3a tb2a tb1a tb0a vdd_swa vdd vss section_hiq
Cload_a vout_a vss 5p

* section B probed, fed by a real section A
Rref_b ref_source vref_b 100
Rin_b in_source vin_b 1k
Xbias_b ib_a2 ib_b2 en_onb enbb vdd vss bias
Xtrim_b trim3 trim2 trim1 trim0 en t3b t2b t1b t0b tb3b tb2b tb1b tb0b en_onb enbb vdd_swb vdd vss control
Xlowq_b vin_b mid_b vref_b ib_a2 enbb t3b t2b t1b t0b tb3b tb2b tb1b tb0b vdd_swb vdd vss section_lowq
Xhiq_b mid_b vout_b drive_b vref_b ib_b2 enbb t3b t2b t1b t0b tb3b tb2b tb1b tb0b vdd_swb vdd vss loop_hiq
Vprobe_b vout_b drive_b dc 0 ac 1
Iprobe_b 0 vout_b dc 0 ac 0
Cload_b vout_b vss 5p
.nodeset v(xbias_a.vbn)=0.9 v(xbias_a.vbp)={vbp} v(xbias_b.vbn)=0.9 v(xbias_b.vbp)={vbp}
.nodeset v(en_ona)={vdd} v(en_onb)={vdd} v(enba)=0 v(enbb)=0

.control
set num_threads=1
save v(vdd) v(ib_a1) v(ib_b1) v(ib_a2) v(ib_b2) v(mid_a) v(vout_b) i(Vprobe_a) i(Vprobe_b)
op
* live bias in both set-ups: each op-amp's ib diode conducts
let vsg = vector(4)
let vsg[0] = v(vdd) - v(ib_a1)
let vsg[1] = v(vdd) - v(ib_b1)
let vsg[2] = v(vdd) - v(ib_a2)
let vsg[3] = v(vdd) - v(ib_b2)
let vsg_min = vecmin(vsg)
let vsg_max = vecmax(vsg)
if vsg_min < 0.5 | vsg_max > 1.6
  echo "error: a bias is not live (vsg from $&vsg_min to $&vsg_max)"
  quit 1
end
destroy all
ac dec 40 10 2g
let va1 = v(mid_a)
let ia1 = i(Vprobe_a)
let vb1 = v(vout_b)
let ib1 = i(Vprobe_b)
alter Vprobe_a acmag=0
alter Vprobe_b acmag=0
alter Iprobe_a acmag=1
alter Iprobe_b acmag=1
ac dec 40 10 2g
wrdata probe.txt ac1.va1 ac1.ia1 v(mid_a) i(Vprobe_a) ac1.vb1 ac1.ib1 v(vout_b) i(Vprobe_b)
destroy all
.endc
.end
"""


def subcircuit(text, name):
    """Lines of the last definition of subcircuit name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = re.findall(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", joined, re.M | re.S | re.I)
    if not blocks:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return blocks[-1].splitlines()


def op_amp_side(fields):
    """True for an element that belongs to the op-amp's output: the op-amp itself,
    a MOS device (no trim switch touches out) or a MIM capacitor other than C2."""
    model = [field for field in fields[1:] if "=" not in field][-1].lower()
    if model == "opamp" or model.startswith("sg13_hv_"):
        return True
    if model == "cap_cmim":
        nodes = [field for field in fields[1:3]]
        return "y" not in nodes
    return False


def split_output(lines, name):
    """The section as loop_NAME, whose op-amp output comes out on the extra port drive."""
    header = lines[0].split()
    if "out" not in header[2:]:
        raise BenchError(f"section_{name} has no port out")
    ports = header[2:]
    ports.insert(ports.index("out") + 1, "drive")
    result = [f".subckt loop_{name} " + " ".join(ports)]
    moved = 0
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "out" in fields and op_amp_side(fields):
            fields = ["drive" if field == "out" else field for field in fields]
            moved += 1
            line = " ".join(fields)
        result.append(line)
    if moved == 0:
        raise BenchError(f"nothing of the op-amp found on out in section_{name}")
    result.append(f".ends loop_{name}")
    return result, moved


def main():
    environment, folder = setting(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    vdd = float(environment["SIGNOFF_VDD"])

    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).read_text()
    loops = []
    for name in SECTIONS:
        lines, moved = split_output(subcircuit(netlist, f"section_{name}"), name)
        print(f"split_{name}_elements = {moved}")
        loops += lines + [""]
    (folder / "loops.spice").write_text("\n".join(loops))

    deck = folder / "stability.sp"
    deck.write_text(DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                root=ROOT, vdd=vdd, half=vdd / 2, vbp=vdd - 1.1))
    ngspice(folder, deck, "the stability deck")

    names = ["va1", "ia1", "va2", "ia2", "vb1", "ib1", "vb2", "ib2"]
    freq, data = read_complex(folder / "probe.txt", names)
    for section, key in (("lowq", "a"), ("hiq", "b")):
        loop = tian((data[f"v{key}1"], data[f"i{key}1"]), (data[f"v{key}2"], data[f"i{key}2"]))
        phase_margin, gain_margin, crossover = margins(freq, loop)
        print(f"pm_{section}_deg = {phase_margin:.2f}")
        print(f"gm_{section}_db = {gain_margin:.2f}")
        print(f"crossover_{section}_mhz = {crossover / 1e6:.3f}")


if __name__ == "__main__":
    report(main, [MeasureError])
