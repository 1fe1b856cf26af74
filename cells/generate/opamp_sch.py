"""Types out cells/opamp.sch: device sizes, labels and notes."""

from schematic import with_note, write

P = dict(wb='4u', lb='2u', wt='28u', ngt=7, w7='56u', ng7=14,
         wp='480u', ngp=48, lp='0.85u', wn3='80u', ngn3=8, ln3='12u',
         wn6='32u', ngn6=4, ln6='1u', rzw='1e-6', rzl='14e-6', ccw='44e-6')
out = []
lab_id = [0]
def lab(x, y, net, flip=False):
    lab_id[0] += 1
    rot = '0 1' if flip else '0 0'
    out.append(f'C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{lab_id[0]} sig_type=std_logic lab={net}}}')
def mos(kind, name, x, y, top, g, bot, b, w, l, ng):
    # top = D for nmos / S for pmos, bot = the other
    out.append(f'C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X}}')
    lab(x + 20, y - 30, top, True)
    lab(x - 20, y, g)
    lab(x + 20, y, b, True)
    lab(x + 20, y + 30, bot, True)
def two(sym, name, x, y, a, b, props):
    out.append(f'C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} {props}}}')
    lab(x, y - 30, a, True)
    lab(x, y + 30, b, True)
def text(s, x, y):
    out.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')

hdr = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
pins = [('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('iopin', 'ib'), ('iopin', 'vdd'), ('iopin', 'vss')]
for i, (kind, net) in enumerate(pins):
    out.append(f'C {{devices/{kind}.sym}} -200 {-500 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}')

text('Two-stage Miller op-amp, PMOS input, sg13_hv', -220, -620)

mos('pmos', 'MB', 100, -440, 'vdd', 'ib', 'ib', 'vdd', P['wb'], P['lb'], 1)
text('ib diode, 5 uA unit', 40, -520)
mos('pmos', 'MT', 320, -440, 'vdd', 'ib', 'tail', 'vdd', P['wt'], P['lb'], P['ngt'])
text('tail, 7 units, 35 uA', 260, -520)
mos('pmos', 'M7', 900, -440, 'vdd', 'ib', 'out', 'vdd', P['w7'], P['lb'], P['ng7'])
text('output load, 14 units, 70 uA', 840, -520)

mos('pmos', 'M1', 260, -260, 'tail', 'inn', 'd1', 'tail', P['wp'], P['lp'], P['ngp'])
mos('pmos', 'M2', 480, -260, 'tail', 'inp', 'd2', 'tail', P['wp'], P['lp'], P['ngp'])
text('input pair, 408 um2 each, weak inversion', 240, -400)
text('gate area keeps Cin near 0.62 pF, a quarter of C2B', 240, -380)
text('L of 0.85 um: the kit draws its 3 nm L mismatch per device', 240, -360)
text('bulk to tail in its own n-well', 240, -340)

mos('nmos', 'M3', 260, -60, 'd1', 'd1', 'vss', 'vss', P['wn3'], P['ln3'], P['ngn3'])
mos('nmos', 'M4', 480, -60, 'd2', 'd1', 'vss', 'vss', P['wn3'], P['ln3'], P['ngn3'])
text('mirror, 960 um2 each for flicker and offset', 240, 20)
text('Its gate sits at the voltage that M6 needs, so the', 240, 40)
text('systematic offset stays near zero. Above its pole (about', 240, 60)
text('3.6 MHz) the first stage keeps half its gm.', 240, 80)

mos('nmos', 'M6', 900, -60, 'out', 'd2', 'vss', 'vss', P['wn6'], P['ln6'], P['ngn6'])
text('second stage, 70 uA, sized to match the mirror gate', 880, 20)

two('rppd', 'RZ', 640, -220, 'd2', 'cz', f"w={P['rzw']} l={P['rzl']} model=rppd body=vss spiceprefix=X b=0 m=1")
text('nulling resistor, about 3.7 k', 580, -310)
text('Rz is set for the phase margin in section B, with C2B,', 580, -290)
text('the ADC load and the pair input capacitance on out.', 580, -270)
two('cap_cmim', 'CC1', 640, -120, 'cz', 'out', f"model=cap_cmim w={P['ccw']} l={P['ccw']} m=1 spiceprefix=X")
two('cap_cmim', 'CC2', 740, -120, 'cz', 'out', f"model=cap_cmim w={P['ccw']} l={P['ccw']} m=1 spiceprefix=X")
text('Cc, 2 x 2.9 pF, 3872 um2 of MIM in all', 600, -170)

lines_out = '\n'.join(hdr + out) + '\n'

text = with_note("opamp", lines_out)

if __name__ == "__main__":
    write("opamp", text)
