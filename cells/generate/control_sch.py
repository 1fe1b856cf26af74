"""Types out cells/control.sch: device sizes, labels and notes."""

from schematic import with_note, write

lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pins = [("ipin", f"trim{k}") for k in (3, 2, 1, 0)] + [("ipin", "en")] + [("opin", f"t{k}") for k in (3, 2, 1, 0)] \
     + [("opin", f"tb{k}") for k in (3, 2, 1, 0)] + [("opin", "en_on"), ("opin", "enb")] \
     + [("iopin", "vdd_sw"), ("iopin", "vdd"), ("iopin", "vss")]
for n, (sym, lab) in enumerate(pins):
    lines.append(f"C {{devices/{sym}.sym}} -400 {-300 + 30 * n} 0 0 {{name=p{n + 1} lab={lab}}}")

count = {"M": 0, "l": 0}
def label(x, y, lab, rot=0):
    count["l"] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{count['l']} lab={lab}}}")

def inverter(x, y, inp, out, wn, wp, supply="vdd", ln="0.45u", lp="0.40u"):
    # pmos at (x, y-100), nmos at (x, y+100)
    count["M"] += 1
    lines.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y - 100} 0 0 {{name=M{count['M']} l={lp} w={wp} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}}")
    count["M"] += 1
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y + 100} 0 0 {{name=M{count['M']} l={ln} w={wn} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}}")
    lines.append(f"N {x + 20} {y - 70} {x + 20} {y + 70} {{lab={out}}}")
    lines.append(f"N {x + 20} {y} {x + 60} {y} {{lab={out}}}")
    label(x + 60, y, out, 2)
    lines.append(f"N {x - 20} {y - 100} {x - 50} {y - 100} {{lab={inp}}}")
    lines.append(f"N {x - 20} {y + 100} {x - 50} {y + 100} {{lab={inp}}}")
    lines.append(f"N {x - 50} {y - 100} {x - 50} {y + 100} {{lab={inp}}}")
    lines.append(f"N {x - 50} {y} {x - 80} {y} {{lab={inp}}}")
    label(x - 80, y, inp)
    lines.append(f"N {x + 20} {y - 130} {x + 20} {y - 160} {{lab={supply}}}")
    label(x + 20, y - 160, supply, 3)
    lines.append(f"N {x + 20} {y - 100} {x + 50} {y - 100} {{lab={supply}}}")
    label(x + 50, y - 100, supply, 2)
    lines.append(f"N {x + 20} {y + 130} {x + 20} {y + 160} {{lab=vss}}")
    label(x + 20, y + 160, "vss", 1)
    lines.append(f"N {x + 20} {y + 100} {x + 50} {y + 100} {{lab=vss}}")
    label(x + 50, y + 100, "vss", 2)

lines.append("T {input stage, gate load only on the pin} 0 -380 0 0 0.2 0.2 {}")
lines.append("T {both stages starved, because while vdd falls a high pin passes mid-rail and each pair in turn conducts from vdd_sw} 0 -410 0 0 0.2 0.2 {}")
lines.append("T {output stage, six tgates on t, about 3 pF} 300 -380 0 0 0.2 0.2 {}")
lines.append("T {trim pairs run from vdd_sw: their outputs drive the switch gates at x, so vdd ripple must not reach them} 0 -350 0 0 0.2 0.2 {}")
for row, k in enumerate((3, 2, 1, 0)):
    y = row * 450
    lines.append(f"T {{bit {k}}} -200 {y - 20} 0 0 0.3 0.3 {{}}")
    inverter(100, y, f"trim{k}", f"tb{k}", "0.5u", "1u", "vdd_sw", "10u", "10u")
    inverter(400, y, f"tb{k}", f"t{k}", "0.5u", "1u", "vdd_sw", "10u", "10u")

lines.append("T {enable, enb for the op-amps and bias, en_on for the bias pull-ups} -200 1780 0 0 0.3 0.3 {}")
lines.append("T {on vdd, not vdd_sw, so the bias follows en at once, also through a brown-out} -200 1750 0 0 0.2 0.2 {}")
inverter(100, 1800, "en", "enb", "1u", "2u")
inverter(400, 1800, "enb", "en_on", "1u", "2u")

# vdd_sw: rhigh from vdd and a MOS capacitor to vss. Its corner must stay at or under
# 1.6 kHz where R and C are lowest: rhigh at bcs and 105 C is 0.625 of typical and the
# capacitor on ss MOS 0.957 of typical, so 7.7 Mohm and 24 pF at typ (861 Hz, 185 us)
# give 1.44 kHz there and 259 us at slow. About 2 nA of switch leakage at fast drops
# under 10 mV across the 4.8 Mohm it has there.
units = 14
x, top = 900, -300
lines.append(f"T {{vdd_sw filter: {units} rhigh units of 0.5 x 170 um, 551 kohm each at typ, 7.7 Mohm}} {x - 100} {top - 120} 0 0 0.3 0.3 {{}}")
lines.append(f"T {{corner at or under 1.6 kHz at bcs rhigh, 105 C, ss MOS; R C 185 us at typ, 259 us at slow}} {x - 100} {top - 90} 0 0 0.2 0.2 {{}}")
nodes = ["vdd"] + [f"r{k}" for k in range(1, units)] + ["vdd_sw"]
for k in range(units):
    y = top + 100 * k
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name=R{k + 1} w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}}")
    if k == 0:
        lines.append(f"N {x} {y - 30} {x} {y - 50} {{lab=vdd}}")
        label(x, y - 50, "vdd", 3)
    # one wire from this unit to the next, with its node's label on the wire's end
    end = y + 70 if k < units - 1 else y + 50
    lines.append(f"N {x} {y + 30} {x} {end} {{lab={nodes[k + 1]}}}")
    lines.append(f"N {x} {y + 50} {x + 40} {y + 50} {{lab={nodes[k + 1]}}}")
    label(x + 40, y + 50, nodes[k + 1], 2)
y = top + 100 * units + 200
lines.append(f"T {{MOS capacitor, 5400 um2 of gate, 24 pF at typ, gate on vdd_sw and inverted there}} {x - 100} {y - 200} 0 0 0.2 0.2 {{}}")
# nine devices of 60/10 um, each drawn as its own instance
for k in range(9):
    cx = x + 200 * k
    count["M"] += 1
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {cx} {y} 0 0 {{name=M{count['M']} l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}}")
    lines.append(f"N {cx - 20} {y} {cx - 50} {y} {{lab=vdd_sw}}")
    label(cx - 50, y, "vdd_sw")
    for dx, dy, end, rot in ((20, -30, -60, 3), (20, 30, 60, 1)):
        lines.append(f"N {cx + dx} {y + dy} {cx + dx} {y + end} {{lab=vss}}")
        label(cx + dx, y + end, "vss", rot)
    lines.append(f"N {cx + 20} {y} {cx + 50} {y} {{lab=vss}}")
    label(cx + 50, y, "vss", 2)

lines_out = "\n".join(lines) + "\n"

text = with_note("control", lines_out)

if __name__ == "__main__":
    write("control", text)
