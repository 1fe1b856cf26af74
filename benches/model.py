"""Model bench: the model built from block runs at the corner, against the whole filter on transistors."""

import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError, ngspice, report, setting  # noqa: E402
from benches.response import FINAL_SWEEPS, final_gain_db  # noqa: E402
from benches.search import SEARCH_TEMP, SEARCH_VDD, TARGET_HZ, code_step, simulate  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.response import edge_hz, gain_at_db, ripple_db  # noqa: E402
from measure.table import read_complex, read_real  # noqa: E402
from model.venquad import (SECTIONS, Blocks, Filter, ModelError, choose_code, fit_gain,  # noqa: E402
                           read_filter)

# the edge row's supply and temperature extremes
EXTREMES = [(vdd, temp) for vdd in (3.0, 3.6) for temp in (-40, 105)]

AMP_SWEEP = "dec 50 1 100meg"
NOISE_SWEEP = "dec 50 10 20k"
WIDE_SWEEP = "dec 50 10 1meg"
FIT_BAND_HZ = (1.0, 20e6)
FIT_TOLERANCE = 0.02
PROBE_HZ = 20e3
LIVE_VSG = (0.5, 1.6)

# loads on each op-amp's output besides its section's R2 and C2: the next
# section's R1, and the wires and the bench's 5 pF at the filter's output
NEXT_SECTION = {"lowq": "hiq", "hiq": None}
OUTPUT_LOAD_F = {"lowq": 250e-15, "hiq": 5e-12}

KIT_MISMATCH = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")


def kit_mismatch(pdk_root):
    """The kit's local-variation coefficients of the high-voltage MOS devices."""
    path = pathlib.Path(pdk_root) / KIT_MISMATCH
    if not path.exists():
        raise BenchError(f"{path} is missing")
    values = dict(re.findall(r"^\.param\s+(sg13g2_hv_\w+_mm)\s*=\s*([0-9.eE+-]+)", path.read_text(), re.M))
    coefficients = {}
    for kind in ("nmos", "pmos"):
        try:
            coefficients[kind] = {name: float(values[f"sg13g2_hv_{kind}_{name}_mm"])
                                  for name in ("delvto", "factuo", "dw", "dl")}
        except KeyError as missing:
            raise BenchError(f"{path.name} has no {missing}") from None
    return coefficients


def opamp_devices(netlist):
    """Input pair and mirror of the op-amp subcircuit, with their sizes.

    The pair has its gates on inp and inn; the mirror devices are the NMOS
    devices whose drains and gates are the pair's drains, which leaves out the
    disable device on d2.
    """
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt opamp (.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist} holds no opamp subcircuit")
    devices = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_hv_pmos", "sg13_hv_nmos"):
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
            devices.append({"name": fields[0].lower(), "drain": fields[1], "gate": fields[2],
                            "kind": fields[5][-4:], "w_um": float(sizes["w"]), "l_um": float(sizes["l"]),
                            "m": int(re.search(r"\bm=(\d+)", line).group(1)) if " m=" in line else 1})
    pair = [device for device in devices if device["gate"] in ("inp", "inn")]
    drains = {device["drain"] for device in pair}
    mirror = [device for device in devices
              if device["kind"] == "nmos" and device["drain"] in drains and device["gate"] in drains]
    if len(pair) != 2 or len(mirror) != 2:
        raise BenchError(f"expected an input pair and a two-device mirror in the op-amp, found "
                         f"{[d['name'] for d in pair]} and {[d['name'] for d in mirror]}")
    return pair, mirror


def offset_sigma(pair, mirror, operating, coefficients):
    """Input offset sigma: each device's current error over the pair's gm.

    A device's current moves with its threshold (gm dVth) and with its current
    factor (mobility, and the kit's absolute W and L errors over W and L).
    """
    gm_pair = np.mean([operating[device["name"]]["gm"] for device in pair])
    variance = 0.0
    for device in pair + mirror:
        kit = coefficients[device["kind"]]
        area = device["m"] * device["w_um"] * device["l_um"]
        gm, current = operating[device["name"]]["gm"], abs(operating[device["name"]]["ids"])
        relative = ((gm / current) ** 2 * (kit["delvto"] / np.sqrt(area)) ** 2
                    + (kit["factuo"] / np.sqrt(area)) ** 2
                    + (kit["dl"] * 1e6 / device["l_um"]) ** 2 + (kit["dw"] * 1e6 / device["w_um"]) ** 2)
        variance += (current / gm_pair) ** 2 * relative
    return float(np.sqrt(variance))


BLOCK_DECK = """Venquad model blocks
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 {half}

{probes}

* enable through the trim driver, as in the filter
.param code=0
.include {root}/benches/pins.spice
Xtrim trim3 trim2 trim1 trim0 en t3 t2 t1 t0 tb3 tb2 tb1 tb0 en_on enb vdd_sw vdd vss control
Xbias ib_lowq ib_hiq en_on enb vdd vss bias
.nodeset v(en_on)={vdd} v(enb)=0
{amplifiers}

.control
set num_threads=1
{steps}
.endc
.end
"""

AMPLIFIER = """* {name}: open loop, follower broken at DC by 1 GH and 1 F
Xamp_{name} ref inn_{name} out_{name} ib_{name} enb vdd vss opamp
Lbreak_{name} out_{name} inn_{name} 1G
Cbreak_{name} inn_{name} drive_{name} 1
Vac_{name} drive_{name} ref dc 0 ac 1
Rload_{name} out_{name} ref {ohm:.6g} noisy=0
Cload_{name} out_{name} ref {farad:.6g}"""


def probe_lines(sections):
    """One unit of every rppd and cap_cmim size, and each switch cell on, between a source and ref."""
    units = sorted({key for section in sections.values() for resistor in section.resistors.values()
                    for key in resistor.units()})
    caps = sorted({key for section in sections.values() for key in section.c1 + section.c2})
    switches = sorted({section.switch for section in sections.values()})
    lines, names = [], {"unit": {}, "cap": {}, "switch": {}}
    for index, key in enumerate(units):
        width, length = key.split("x")
        lines += [f"Vr{index} ra{index} ref 0.01",
                  f"XRu{index} ra{index} ref vss rppd w={width}e-6 l={length}e-6 b=0",
                  f"Vb{index} rb{index} ref dc 0 ac 1",
                  f"XRb{index} rb{index} rb{index} vss rppd w={width}e-6 l={length}e-6 b=0"]
        names["unit"][key] = index
    for index, key in enumerate(caps):
        width, length = key.split("x")
        lines += [f"Vc{index} ca{index} ref dc 0 ac 1", f"XCu{index} ca{index} ref cap_cmim w={width}e-6 l={length}e-6"]
        names["cap"][key] = index
    for index, cell in enumerate(switches):
        lines += [f"Vs{index} sa{index} ref 0.01", f"XSu{index} sa{index} ref vss vdd vdd vss {cell}"]
        names["switch"][cell] = index
    return "\n".join(lines), names


def load_of(sections, name):
    """Ohms and farads on the op-amp's output: R2 (near code 6) and the next R1, C2 and the wires."""
    section = sections[name]
    design = json.loads((ROOT / "design" / "sections.json").read_text())["sections"]
    units = len(section.resistors["r2"].units()) - 8.5
    ohm = units * design[name]["units"]["r2"]["unit_ohm"]
    following = NEXT_SECTION[name]
    if following:
        ohm = 1 / (1 / ohm + 1 / (units * design[following]["units"]["r1"]["unit_ohm"]))
    farad = design[name]["c2_f"] + OUTPUT_LOAD_F[name]
    return ohm, farad


def condition_steps(label, vdd, temp, names, pair, mirror):
    lines = [f"option temp={temp}", f"alter Vdd dc={vdd}", f"alter Vref dc={vdd / 2}", "op"]
    for name in SECTIONS:
        lines += [f"let vsg = v(vdd) - v(ib_{name})",
                  f"if vsg < {LIVE_VSG[0]} | vsg > {LIVE_VSG[1]}",
                  f"  echo \"error: bias of {name} not live at {vdd} V, {temp} C: vsg $&vsg\"",
                  "  quit 1", "end"]
        for device in pair + mirror:
            path = f"n.xamp_{name}.{device['name']}.nsg13_hv_{device['kind']}"
            for quantity in ("gm", "ids"):
                lines += [f"let value = @{path}[{quantity}]",
                          f"echo \"result {label} {name} {device['name']} {quantity} $&value\""]
    for key, index in names["unit"].items():
        lines += [f"let value = 0.01 / abs(i(Vr{index}))", f"echo \"result {label} unit {key} ohm $&value\""]
    for cell, index in names["switch"].items():
        lines += [f"let value = 0.01 / abs(i(Vs{index}))", f"echo \"result {label} switch {cell} ohm $&value\""]
    currents = [f"i(Vb{index})" for index in names["unit"].values()] + \
               [f"i(Vc{index})" for index in names["cap"].values()]
    lines += ["destroy all", f"ac lin 3 {0.999 * PROBE_HZ:g} {1.001 * PROBE_HZ:g}",
              f"wrdata {label}_probes.txt {' '.join(currents)}", "destroy all",
              f"ac {AMP_SWEEP}", f"wrdata {label}_amp.txt " + " ".join(amplifier_vectors()), "destroy all"]
    for name in SECTIONS:
        lines += [f"noise v(out_{name}) Vac_{name} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata {label}_noise_{name}.txt inoise_spectrum", "destroy all"]
    return lines


def amplifier_vectors():
    return [vector for name in SECTIONS for vector in (f"v(out_{name})", f"v(inn_{name})", f"i(Vac_{name})")]


def block_saves(names):
    """The vectors that the block runs read; ngspice keeps no others."""
    vectors = ["v(vdd)"] + [f"v(ib_{name})" for name in SECTIONS]
    vectors += [f"i(Vr{index})" for index in names["unit"].values()]
    vectors += [f"i(Vs{index})" for index in names["switch"].values()]
    vectors += [f"i(Vb{index})" for index in names["unit"].values()]
    vectors += [f"i(Vc{index})" for index in names["cap"].values()]
    return "save " + " ".join(vectors + amplifier_vectors() + ["inoise_spectrum", "inoise_total"])


def read_results(log, label):
    """The echoed 'result' lines of one condition, as nested dicts."""
    results = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] == "result" and fields[1] == label:
            try:
                value = float(fields[-1])
            except ValueError:
                raise BenchError(f"unreadable result line: {line}") from None
            node = results
            for key in fields[2:-2]:
                node = node.setdefault(key, {})
            node[fields[-2]] = value
    return results


def build_blocks(folder, label, temp, names, pair, mirror, coefficients, log):
    results = read_results(log, label)
    freq, probes = read_complex(folder / f"{label}_probes.txt",
                                [f"b{index}" for index in names["unit"].values()] +
                                [f"c{index}" for index in names["cap"].values()])
    omega = 2 * np.pi * freq[1]
    body = {key: float(-probes[f"b{index}"][1].imag / omega) for key, index in names["unit"].items()}
    caps = {key: float(-probes[f"c{index}"][1].imag / omega) for key, index in names["cap"].items()}
    vectors = [f"{kind}_{name}" for name in SECTIONS for kind in ("out", "inn", "iac")]
    freq, amp = read_complex(folder / f"{label}_amp.txt", vectors)
    amplifiers, cin, noise, offsets, fit_errors = {}, {}, {}, {}, {}
    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    for name in SECTIONS:
        gain = -amp[f"out_{name}"] / amp[f"inn_{name}"]
        amplifier, error = fit_gain(freq[band], gain[band])
        if error > FIT_TOLERANCE:
            raise BenchError(f"the op-amp fit of {name} at {label} misses the run by {100 * error:.2f} %")
        amplifiers[name] = amplifier
        fit_errors[name] = error
        admittance = -amp[f"iac_{name}"] / amp[f"inn_{name}"]
        capacitance = admittance.imag / (2 * np.pi * freq)
        cin[name] = float(np.interp(np.log(PROBE_HZ), np.log(freq), capacitance))
        noise_freq, density = read_real(folder / f"{label}_noise_{name}.txt", ["inoise"])
        noise[name] = list(density["inoise"])
        offsets[name] = offset_sigma(pair, mirror, results[name], coefficients)
    missing = [key for key in names["unit"] if key not in results.get("unit", {})]
    if missing or set(results.get("switch", {})) != set(names["switch"]):
        raise BenchError(f"the block run at {label} printed no result for {missing or 'a switch'}")
    blocks = Blocks(temp_c=temp, unit_ohm={key: value["ohm"] for key, value in results["unit"].items()},
                    unit_body_f=body, cap_f=caps,
                    switch_ohm={cell: value["ohm"] for cell, value in results["switch"].items()},
                    cin_f=cin, amplifiers=amplifiers, noise_freq=list(noise_freq), noise_density=noise,
                    offset_sigma_v=offsets)
    return blocks, fit_errors


def run_blocks(folder, environment, sections, conditions):
    """One deck through every condition; the Blocks of each, keyed by its label."""
    probes, names = probe_lines(sections)
    pair, mirror = opamp_devices(environment["SIGNOFF_NETLIST"])
    amplifiers = "\n\n".join(AMPLIFIER.format(name=name, ohm=load_of(sections, name)[0],
                                              farad=load_of(sections, name)[1]) for name in SECTIONS)
    steps = [block_saves(names)]
    for label, (vdd, temp) in conditions.items():
        steps += condition_steps(label, vdd, temp, names, pair, mirror)
    deck = BLOCK_DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                             vdd=SEARCH_VDD, half=SEARCH_VDD / 2, probes=probes, amplifiers=amplifiers,
                             steps="\n".join(steps))
    path = folder / "blocks.sp"
    path.write_text(deck)
    ngspice(folder, path, "the block runs", transient_op=False)
    log = (folder / "blocks.log").read_text()
    coefficients = kit_mismatch(environment.get("PDK_ROOT", "/opt/pdk"))
    blocks, errors = {}, {}
    for label, (vdd, temp) in conditions.items():
        blocks[label], errors[label] = build_blocks(folder, label, temp, names, pair, mirror, coefficients, log)
    return blocks, errors


def transistor_run(folder, environment, code, vdd, temp):
    """The whole filter at the code: band sweeps, a wide sweep and the output noise."""
    sweeps = {part: (sweep, "v(vout)") for part, sweep in FINAL_SWEEPS.items()}
    sweeps["wide"] = (WIDE_SWEEP, "v(vout)")
    # With a save list in force, ngspice skips a noise analysis unless the list
    # names a vector of both its plots, the spectrum and the total.
    steps = ["save onoise_spectrum onoise_total", code_step("transistor", code, vdd, temp, sweeps),
             f"noise v(vout) Vin {NOISE_SWEEP}",
             "setplot previous", "wrdata transistor_noise.txt onoise_spectrum",
             "setplot next", "let value = 1e6 * onoise_total", "echo \"result transistor noise uvrms $&value\""]
    simulate(folder, "transistor", steps, environment, vdd)
    freq, gain = final_gain_db(folder, "transistor")
    noise = read_results((folder / "transistor.log").read_text(), "transistor")
    if "noise" not in noise:
        raise BenchError("the transistor run printed no output noise")
    return freq, gain, noise["noise"]["uvrms"]


def main():
    environment, folder = setting(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP"))
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    sections = read_filter()

    # blocks where the code is chosen, at the run's own supply and temperature, and at the edge row's extremes
    conditions = {"search": (SEARCH_VDD, SEARCH_TEMP)}
    if (vdd, temp) != (SEARCH_VDD, SEARCH_TEMP):
        conditions["own"] = (vdd, temp)
    for index, (extreme_vdd, extreme_temp) in enumerate(EXTREMES):
        conditions[f"extreme{index}"] = (extreme_vdd, extreme_temp)
    blocks, fit_errors = run_blocks(folder, environment, sections, conditions)
    own = "own" if "own" in conditions else "search"

    code, edges = choose_code(sections, blocks["search"], TARGET_HZ)
    model = {label: Filter(sections, blocks[label], code) for label in conditions}
    figures = {label: model[label].figures() for label in conditions}
    freq, gain, transistor_noise = transistor_run(folder, environment, code, vdd, temp)
    transistor_gain = gain_at_db(freq, gain, 20e3)
    transistor_edge = edge_hz(freq, gain)

    print(f"trim_code = {code}")
    print(f"gain20k_db = {figures[own]['gain20k_db']:.4f}")
    print(f"transistor_gain20k_db = {transistor_gain:.4f}")
    print(f"gain20k_error_db = {abs(figures[own]['gain20k_db'] - transistor_gain):.4f}")
    print(f"transistor_edge_khz = {transistor_edge / 1e3:.4f}")
    print(f"transistor_ripple_db = {ripple_db(freq, gain, transistor_edge):.4f}")
    for label in conditions:
        print(f"edge_khz = {figures[label]['edge_hz'] / 1e3:.4f}")
    print(f"ripple_db = {figures[own]['ripple_db']:.4f}")
    print(f"atten60_db = {figures[own]['atten60_db']:.3f}")
    print(f"dc_gain_db = {figures[own]['dc_gain_db']:.4f}")
    print(f"offset_sigma_mv = {1e3 * model[own].offset_sigma_v():.4f}")
    for name in SECTIONS:
        print(f"opamp_offset_sigma_{name}_mv = {1e3 * blocks[own].offset_sigma_v[name]:.4f}")
        print(f"opamp_fit_error_{name}_pct = {100 * max(errors[name] for errors in fit_errors.values()):.3f}")
    print(f"noise_uvrms = {model[own].noise_uvrms():.2f}")
    print(f"transistor_noise_uvrms = {transistor_noise:.2f}")

    record = {"corner": environment.get("SIGNOFF_CORNER", ""), "code": code, "search_edges_hz": edges,
              "conditions": {label: list(value) for label, value in conditions.items()},
              "blocks": {label: value.to_dict() for label, value in blocks.items()}}
    (folder / "model_blocks.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    report(main, [MeasureError, ModelError])
