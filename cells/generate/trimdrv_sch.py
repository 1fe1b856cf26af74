"""Types out cells/trimdrv.sch: device sizes, labels and notes."""

from schematic import with_note, write

lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pins = [("ipin", f"trim{k}") for k in (3, 2, 1, 0)] + [("ipin", "en")] + [("opin", f"t{k}") for k in (3, 2, 1, 0)] \
     + [("opin", f"tb{k}") for k in (3, 2, 1, 0)] + [("opin", "en_on"), ("opin", "enb")] \
     + [("iopin", "vdd"), ("iopin", "vss")]
for n, (sym, lab) in enumerate(pins):
    lines.append(f"C {{devices/{sym}.sym}} -400 {-300 + 30 * n} 0 0 {{name=p{n + 1} lab={lab}}}")

count = {"M": 0, "l": 0}
def label(x, y, lab, rot=0):
    count["l"] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{count['l']} lab={lab}}}")

def inverter(x, y, inp, out, wn, wp):
    # pmos at (x, y-100), nmos at (x, y+100)
    count["M"] += 1
    lines.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y - 100} 0 0 {{name=M{count['M']} l=0.40u w={wp} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}}")
    count["M"] += 1
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y + 100} 0 0 {{name=M{count['M']} l=0.45u w={wn} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}}")
    lines.append(f"N {x + 20} {y - 70} {x + 20} {y + 70} {{lab={out}}}")
    lines.append(f"N {x + 20} {y} {x + 60} {y} {{lab={out}}}")
    label(x + 60, y, out, 2)
    lines.append(f"N {x - 20} {y - 100} {x - 50} {y - 100} {{lab={inp}}}")
    lines.append(f"N {x - 20} {y + 100} {x - 50} {y + 100} {{lab={inp}}}")
    lines.append(f"N {x - 50} {y - 100} {x - 50} {y + 100} {{lab={inp}}}")
    lines.append(f"N {x - 50} {y} {x - 80} {y} {{lab={inp}}}")
    label(x - 80, y, inp)
    lines.append(f"N {x + 20} {y - 130} {x + 20} {y - 160} {{lab=vdd}}")
    label(x + 20, y - 160, "vdd", 3)
    lines.append(f"N {x + 20} {y - 100} {x + 50} {y - 100} {{lab=vdd}}")
    label(x + 50, y - 100, "vdd", 2)
    lines.append(f"N {x + 20} {y + 130} {x + 20} {y + 160} {{lab=vss}}")
    label(x + 20, y + 160, "vss", 1)
    lines.append(f"N {x + 20} {y + 100} {x + 50} {y + 100} {{lab=vss}}")
    label(x + 50, y + 100, "vss", 2)

lines.append("T {input stage, gate load only on the pin} 0 -380 0 0 0.2 0.2 {}")
lines.append("T {output stage, six tgates on t, about 3 pF} 300 -380 0 0 0.2 0.2 {}")
for row, k in enumerate((3, 2, 1, 0)):
    y = row * 450
    lines.append(f"T {{bit {k}}} -200 {y - 20} 0 0 0.3 0.3 {{}}")
    inverter(100, y, f"trim{k}", f"tb{k}", "1u", "2u")
    inverter(400, y, f"tb{k}", f"t{k}", "1u", "2u")

lines.append("T {enable, enb for the op-amps and bias, en_on for the bias pull-ups} -200 1780 0 0 0.3 0.3 {}")
inverter(100, 1800, "en", "enb", "1u", "2u")
inverter(400, 1800, "enb", "en_on", "1u", "2u")

lines_out = "\n".join(lines) + "\n"

text = with_note("trimdrv", lines_out)

if __name__ == "__main__":
    write("trimdrv", text)
