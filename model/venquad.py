"""Venquad model: both MFB sections from their nodal equations, with the values that block runs measured."""

import math
import pathlib
import re
from dataclasses import dataclass, field

import numpy as np

from measure.poles import rational_fit
from measure.response import edge_hz, gain_at_db, ripple_db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SECTIONS = ("lowq", "hiq")
RESISTORS = ("r1", "r2", "r3")
BOLTZMANN = 1.380649e-23

# sweeps of the model, as the response bench sweeps the transistors
SEARCH_GRID = ("dec", 400, 10e3, 40e3)
BAND_GRIDS = (("dec", 50, 10.0, 15e3), ("dec", 400, 15e3, 25e3), ("dec", 50, 25e3, 100e3))
NOISE_GRID = ("dec", 50, 10.0, 20e3)


class ModelError(ValueError):
    pass


# numpy 2 renamed trapz
integrate = getattr(np, "trapezoid", None) or np.trapz


def grid(kind, points, start, stop):
    """Frequencies as ngspice's ac dec writes them."""
    if kind != "dec":
        raise ModelError(f"unknown sweep {kind}")
    count = int(math.floor(points * math.log10(stop / start) + 1e-9)) + 1
    freq = start * 10 ** (np.arange(count) / points)
    return freq if freq[-1] >= stop * (1 - 1e-9) else np.append(freq, stop)


def band_grid():
    return np.unique(np.concatenate([grid(*sweep) for sweep in BAND_GRIDS]))


# netlist

def unit_key(width_um, length_um):
    return f"{width_um:g}x{length_um:g}"


def size_um(fields, name):
    value = fields.get(name)
    if value is None:
        raise ModelError(f"no {name}= in {fields}")
    match = re.fullmatch(r"([0-9.]+)(e-6|u)", value)
    if not match:
        raise ModelError(f"cannot read {name}={value}")
    return round(float(match.group(1)), 6)


@dataclass
class Resistor:
    base: list = field(default_factory=list)
    segments: dict = field(default_factory=dict)

    def units(self):
        return self.base + [key for bit in sorted(self.segments) for key in self.segments[bit]]


@dataclass
class Section:
    name: str
    resistors: dict
    c1: list
    c2: list
    switch: str
    wires: dict


UNIT_LINE = re.compile(r"XR(r[123])_(b|s[0-3])_\d+\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)")
SWITCH_LINE = re.compile(r"XS(r[123])_([0-3])\s+(?:\S+\s+){6}(\S+)")
CAP_LINE = re.compile(r"XC([12])_\d+\s+\S+\s+\S+\s+cap_cmim\s+(.*)")
WIRE_LINE = re.compile(r"Cwire_(\w+)\s+\S+\s+\S+\s+([0-9.]+)([fp])")
DIODE_LINE = re.compile(r"XD\w+\s+vss\s+vref\s+dantenna\s+.*")


def read_section(name, path=None):
    """Units of each resistor and capacitor, the switch cell and the wire loads of one section."""
    path = pathlib.Path(path or ROOT / "cells" / f"section_{name}.spice")
    resistors = {label: Resistor() for label in RESISTORS}
    caps = {"1": [], "2": []}
    switches = set()
    wires = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            inside = line.split()[1] == f"section_{name}"
            continue
        if line.startswith(".ends") or not inside or line.startswith("Xamp "):
            continue
        if match := UNIT_LINE.fullmatch(line):
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
            key = unit_key(size_um(fields, "w"), size_um(fields, "l"))
            resistor, piece = resistors[match.group(1)], match.group(2)
            if piece == "b":
                resistor.base.append(key)
            else:
                resistor.segments.setdefault(int(piece[1]), []).append(key)
        elif match := SWITCH_LINE.fullmatch(line):
            switches.add(match.group(3))
        elif match := CAP_LINE.fullmatch(line):
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
            caps[match.group(1)].append(unit_key(size_um(fields, "w"), size_um(fields, "l")))
        elif match := WIRE_LINE.fullmatch(line):
            scale = 1e-15 if match.group(3) == "f" else 1e-12
            wires[match.group(1)] = float(match.group(2)) * scale
        elif DIODE_LINE.fullmatch(line):
            # vref's antenna diode is reverse-biased on a driven node, so it adds nothing
            continue
        else:
            raise ModelError(f"{path.name}:{number}: line not understood: {line[:60]}")
    if len(switches) != 1:
        raise ModelError(f"{path.name}: expected one switch cell, found {sorted(switches) or 'none'}")
    for label, resistor in resistors.items():
        if not resistor.base or sorted(resistor.segments) != [0, 1, 2, 3]:
            raise ModelError(f"{path.name}: {label} lacks its base units or one of its four segments")
    if not caps["1"] or not caps["2"]:
        raise ModelError(f"{path.name}: C1 or C2 has no units")
    return Section(name, resistors, caps["1"], caps["2"], switches.pop(), wires)


def read_filter():
    return {name: read_section(name) for name in SECTIONS}


# component values at one code

@dataclass
class Values:
    r1: object
    r2: object
    r3: object
    c1: object
    c2: object
    cx: object
    cy: object
    b1: object = 0.0
    b2: object = 0.0
    b3: object = 0.0


def resistance(resistor, code, blocks, switch_ohm, unit_factors=None):
    """Ohms and body capacitance of a trimmed resistor; a segment whose bit is 0 is shorted by its switch.

    unit_factors, shape (draws, units) in the order of Resistor.units, scales each unit.
    """
    keys = resistor.units()
    ohms = np.array([blocks.unit_ohm[key] for key in keys])
    body = sum(blocks.unit_body_f[key] for key in keys)
    if unit_factors is not None:
        ohms = ohms * unit_factors
    count = len(resistor.base)
    total = ohms[..., :count].sum(axis=-1)
    for bit in sorted(resistor.segments):
        size = len(resistor.segments[bit])
        segment = ohms[..., count:count + size].sum(axis=-1)
        count += size
        total = total + (segment if (code >> bit) & 1 else parallel(segment, switch_ohm))
    return total, body


def parallel(first, second):
    return first * second / (first + second)


def capacitance(keys, blocks, unit_factors=None):
    farads = np.array([blocks.cap_f[key] for key in keys])
    if unit_factors is not None:
        farads = farads * unit_factors
    return farads.sum(axis=-1)


def section_values(section, code, blocks, source_ohm=0.0, draw=None):
    """R1 (with the source's ohms), R2, R3, C1, C2, the loads of X and Y, and each resistor's body capacitance."""
    draw = draw or {}
    ohms, body = {}, {}
    for label in RESISTORS:
        ohms[label], body[label] = resistance(section.resistors[label], code, blocks,
                                              blocks.switch_ohm[section.switch], draw.get(label))
    c1 = capacitance(section.c1, blocks, draw.get("c1"))
    c2 = capacitance(section.c2, blocks, draw.get("c2"))
    cx = section.wires.get("x", 0.0)
    cy = blocks.cin_f[section.name] + section.wires.get("y", 0.0)
    return Values(ohms["r1"] + source_ohm, ohms["r2"], ohms["r3"], c1, c2, cx, cy,
                  body["r1"], body["r2"], body["r3"])


# nodal equations

def line(r, body, s):
    """Self and mutual admittance of a resistor whose body capacitance is spread along it.

    A row of units is an RC line; to first order in sRC it is 1/R + sC/3 at each
    end and -1/R + sC/6 across, where half of C at each end would overstate the
    load on X and Y.
    """
    return 1 / r + s * body / 3, -1 / r + s * body / 6


def nodal_matrix(s, values, gain):
    """Rows: currents into X (R1, R2, R3, C1), into Y (R3, C2, Cin), and the op-amp, out = A (vp - vy).

    vref is the signal ground, so C1 and the loads of X and Y return to it.
    """
    s = np.asarray(s)
    self1, _ = line(values.r1, values.b1, s)
    self2, mutual2 = line(values.r2, values.b2, s)
    self3, mutual3 = line(values.r3, values.b3, s)
    x_row = [self1 + self2 + self3 + s * (values.c1 + values.cx), mutual3, mutual2]
    y_row = [mutual3, self3 + s * (values.c2 + values.cy), -s * values.c2]
    amp_row = [0j, gain, 1 + 0j]
    shape = np.broadcast_shapes(*(np.shape(term) for term in x_row + y_row + amp_row))
    rows = [np.stack([np.broadcast_to(term, shape) for term in row], -1) for row in (x_row, y_row, amp_row)]
    return np.stack(rows, -2)


def solve(s, values, gain, drive):
    """Output voltage for the right-hand side drive (currents into X and Y, A vp)."""
    matrix = nodal_matrix(s, values, gain)
    drive = np.broadcast_to(np.stack(np.broadcast_arrays(*drive), -1), matrix.shape[:-1])
    return np.linalg.solve(matrix, drive[..., None])[..., 2, 0]


def transfers(s, values, gain):
    """Output over input, and over a current into X, a current into Y and the op-amp's input noise."""
    one, zero = np.ones(np.shape(s)), np.zeros(np.shape(s))
    into_x = solve(s, values, gain, (one, zero, zero))
    into_y = solve(s, values, gain, (zero, one, zero))
    noise = solve(s, values, gain, (zero, zero, gain * one))
    _, mutual1 = line(values.r1, values.b1, s)
    return -mutual1 * into_x, into_x, into_y, noise


# the op-amp

@dataclass
class Amplifier:
    numerator: list
    denominator: list
    w_ref: float

    def gain(self, s):
        x = s / self.w_ref
        return np.polyval(self.numerator[::-1], x) / np.polyval(self.denominator[::-1], x)


def fit_gain(freq, gain, poles=3, zeros=1):
    """Rational A(jw) fitted for relative error; the worst relative miss comes with it."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    numerator, denominator, w_ref = rational_fit(freq, gain, poles, zeros, iterations=40, relative=True)
    amplifier = Amplifier(list(numerator), list(denominator), w_ref)
    error = np.abs(amplifier.gain(2j * np.pi * freq) / gain - 1)
    return amplifier, float(error.max())


# one corner's blocks

@dataclass
class Blocks:
    """What the block runs measured at one supply and temperature."""
    temp_c: float
    unit_ohm: dict
    unit_body_f: dict
    cap_f: dict
    switch_ohm: dict
    cin_f: dict
    amplifiers: dict
    noise_freq: list = None
    noise_density: dict = None
    offset_sigma_v: dict = None

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data["amplifiers"] = {name: Amplifier(**value) for name, value in data["amplifiers"].items()}
        return cls(**data)

    def to_dict(self):
        data = dict(self.__dict__)
        data["amplifiers"] = {name: {"numerator": [float(x) for x in value.numerator],
                                     "denominator": [float(x) for x in value.denominator],
                                     "w_ref": float(value.w_ref)}
                              for name, value in self.amplifiers.items()}
        return data


class Filter:
    """Both sections at one code, with the bench's source resistance ahead of R1 of section A."""

    def __init__(self, sections, blocks, code, source_ohm=1e3, draws=None):
        draws = draws or {}
        self.blocks = blocks
        self.values = {name: section_values(sections[name], code, blocks, source_ohm if index == 0 else 0.0,
                                            draws.get(name))
                       for index, name in enumerate(SECTIONS)}

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = 1.0
        for name in SECTIONS:
            gain = self.blocks.amplifiers[name].gain(s)
            total = total * transfers(s, self.values[name], gain)[0]
        return total

    def noise_density(self, freq, vref_ohm=100.0):
        """Output noise density (V/rtHz): resistors' 4kT/R, op-amp input noise and the vref source."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        four_kt = 4 * BOLTZMANN * (self.blocks.temp_c + 273.15)
        power = 0.0
        response = 1.0
        for name in SECTIONS:
            values = self.values[name]
            gain = self.blocks.amplifiers[name].gain(s)
            signal, into_x, into_y, amp = transfers(s, values, gain)
            density = np.interp(np.log(freq), np.log(self.blocks.noise_freq), self.blocks.noise_density[name])
            own = (four_kt / values.r1 + four_kt / values.r2) * np.abs(into_x) ** 2 \
                + four_kt / values.r3 * np.abs(into_x - into_y) ** 2 + density ** 2 * np.abs(amp) ** 2
            power = power * np.abs(signal) ** 2 + own
            response = response * signal
        power = power + four_kt * vref_ohm * np.abs(1 - response) ** 2
        return np.sqrt(power)

    def noise_uvrms(self):
        freq = grid(*NOISE_GRID)
        density = self.noise_density(freq)
        return 1e6 * math.sqrt(integrate(density ** 2, freq))

    def offset_sigma_v(self):
        """Each op-amp's offset sigma through its section's DC noise gain and the gain after it."""
        variance = 0.0
        for name in SECTIONS:
            gain = self.blocks.amplifiers[name].gain(0j)
            signal, _, _, amp = transfers(0j, self.values[name], gain)
            variance = variance * np.abs(signal) ** 2 + (self.blocks.offset_sigma_v[name] * np.abs(amp)) ** 2
        return np.sqrt(variance)

    def figures(self):
        """Edge, ripple, attenuation at 60 kHz and gain at 20 kHz, from the band sweeps."""
        freq = band_grid()
        gain = 20 * np.log10(np.abs(self.response(freq)))
        edge = edge_hz(freq, gain)
        return {"edge_hz": edge, "ripple_db": ripple_db(freq, gain, edge),
                "atten60_db": -gain_at_db(freq, gain, 60e3),
                "gain20k_db": float(20 * np.log10(np.abs(self.response(np.array([20e3])))[0])),
                "dc_gain_db": float(20 * np.log10(np.abs(self.response(np.array([10.0])))[0]))}


def search_edges(sections, blocks, codes=range(16)):
    """Edge at each code from the search sweep."""
    freq = grid(*SEARCH_GRID)
    edges = []
    for code in codes:
        gain = 20 * np.log10(np.abs(Filter(sections, blocks, code).response(freq)))
        edges.append(edge_hz(freq, gain))
    return edges


def choose_code(sections, blocks, target_hz, codes=range(16)):
    """The code whose edge lies nearest the target, as the trim procedure picks it."""
    edges = search_edges(sections, blocks, codes)
    index = min(range(len(edges)), key=lambda position: abs(edges[position] - target_hz))
    return list(codes)[index], edges
