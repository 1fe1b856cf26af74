"""Correct the section resistors from the transistor-level sections' dominant poles.

Run from the project root after `make netlists`: python3 design/fit_sections.py [--extracted]
It simulates the whole filter at the typical corner, fits the dominant pole
pair of each section, and scales the three resistors of each section until
f0, Q and DC gain are within TOLERANCE of the design. The factors go to
design/corrections.json, and the section netlists are typed out again. With
--extracted, section_hiq is drawn and extracted again before every pass, and
the extracted netlist stands in for its schematic.
"""

import argparse
import json
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT))

import sections  # noqa: E402
from mfb import pole_pair  # noqa: E402
from measure.poles import dominant_pair  # noqa: E402
from measure.table import read_complex  # noqa: E402

TOLERANCE = 0.002
ITERATIONS = 6
CODES = (6, 7)
FIT_SWEEP = "dec 50 200 200k"
LEAVES = ("opamp", "bias", "control", "tgate_lowq", "tgate_hiq")
MODELS = pathlib.Path("/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "ngspice"

DECK = """Venquad section fit at code {code}
.lib {models}/models/cornerMOShv.lib mos_tt
.lib {models}/models/cornerRES.lib res_typ
.lib {models}/models/cornerCAP.lib cap_typ
.option reltol=1e-4
.temp 27
.param vdd=3.3
{includes}

Vdd vdd 0 3.3
Vss vss 0 0
Vref ref_source 0 1.65
Rref ref_source vref 100
Vin in_source 0 dc 1.65 ac 1
Rin in_source vin 1k
{trims}
Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p
.nodeset v(xdut.xbias.vbn)=0.9 v(xdut.xbias.vbp)=2.2 v(xdut.en_on)=3.3 v(xdut.enb)=0

.control
set num_threads=1
op
ac {sweep}
wrdata fit_{code}.txt v(xdut.mid) v(vout)
.endc
.end
"""


def simulate(folder, code, netlists):
    includes = "\n".join(f".include {path}" for path in netlists)
    trims = "\n".join(f"Rtrim{bit} {'vdd' if (code >> bit) & 1 else 'vss'} trim{bit} 1k" for bit in range(4))
    trims += "\nRen vdd en 1k"
    deck = folder / f"fit_{code}.sp"
    deck.write_text(DECK.format(code=code, models=models_root(), includes=includes, trims=trims, sweep=FIT_SWEEP))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"fit_{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / f"fit_{code}.txt").exists():
        raise RuntimeError(f"ngspice failed at code {code}: see {folder / f'fit_{code}.log'}")
    freq, data = read_complex(folder / f"fit_{code}.txt", ["mid", "vout"])
    return {"lowq": dominant_pair(freq, data["mid"]), "hiq": dominant_pair(freq, data["vout"] / data["mid"])}


def models_root():
    import os
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def measured(folder, netlists, centre):
    """log f0 (scaled to the code centre), log Q and log |DC gain| of each section."""
    result = {}
    for code in CODES:
        scale = (sections.BASE_UNITS + code) / (sections.BASE_UNITS + centre)
        for name, (f0, q, dc) in simulate(folder, code, netlists).items():
            entry = result.setdefault(name, np.zeros(3))
            entry += np.array([math.log(f0 * scale), math.log(q), math.log(abs(dc))]) / len(CODES)
    return result


def sensitivity(section, values):
    """d(log f0, log Q, log |DC|) / d(log R1, log R2, log R3) of the nodal model."""
    base = np.log(np.array([values["predistorted_ohm"][name] for name in ("r1", "r2", "r3")]))

    def figures(log_r):
        f0, q, dc = pole_pair(*np.exp(log_r), section["c1_f"], section["c2_f"],
                              sections.OPAMP_A0, sections.OPAMP_GBW_HZ)
        return np.array([math.log(f0), math.log(q), math.log(abs(dc))])

    step = 1e-4
    columns = []
    for index in range(3):
        delta = np.zeros(3)
        delta[index] = step
        columns.append((figures(base + delta) - figures(base - delta)) / (2 * step))
    return np.array(columns).T


def extract():
    for command in (["make", "gds"], ["signoff", "extract", "signoff/section_hiq.toml", "section_hiq"]):
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed: {(run.stdout + run.stderr)[-400:]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/fit", help="run folder")
    parser.add_argument("--extracted", action="store_true", help="fit section_hiq as drawn and extracted")
    arguments = parser.parse_args()
    folder = ROOT / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" +
        "".join(f"osdi {models_root() / 'osdi' / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    netlists = [ROOT / "build" / "cells" / f"{leaf}.spice" for leaf in LEAVES]
    hiq = ROOT / ("build/extracted/section_hiq.spice" if arguments.extracted else "cells/section_hiq.spice")
    netlists += [ROOT / "cells" / "section_lowq.spice", hiq, ROOT / "cells" / "venquad.spice"]
    for path in netlists:
        if path == hiq and arguments.extracted:
            continue
        if not path.exists():
            print(f"error: {path.relative_to(ROOT)} is missing (make netlists)", file=sys.stderr)
            return 1

    record = json.loads(sections.CORRECTIONS.read_text()) if sections.CORRECTIONS.exists() else {"factors": {}}
    for iteration in range(ITERATIONS):
        if arguments.extracted:
            extract()
        values = sections.design()
        centre = values["trim"]["code_centre"]
        found = measured(folder, netlists, centre)
        worst = 0.0
        for name, section in values["sections"].items():
            target = np.array([math.log(section["f0_hz"]), math.log(section["q"]), math.log(abs(section["gain"]))])
            error = found[name] - target
            worst = max(worst, float(np.max(np.abs(error))))
            print(f"pass {iteration}: {name} f0 {100 * error[0]:+.3f} %, Q {100 * error[1]:+.3f} %, "
                  f"DC {100 * error[2]:+.3f} %")
            step = np.linalg.solve(sensitivity(section, section), error)
            factors = record["factors"].setdefault(name, {"r1": 1.0, "r2": 1.0, "r3": 1.0})
            for index, resistor in enumerate(("r1", "r2", "r3")):
                factors[resistor] *= math.exp(-step[index])
        if worst <= TOLERANCE:
            break
        view = "section_hiq extracted" if arguments.extracted else "schematic"
        record["note"] = (f"written by design/fit_sections.py from the whole filter at typ ({view}), "
                          f"codes {CODES[0]} and {CODES[1]}")
        sections.CORRECTIONS.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
        for path, text in sections.outputs().items():
            path.write_text(text)
    else:
        print(f"error: not within {100 * TOLERANCE:g} % after {ITERATIONS} passes", file=sys.stderr)
        return 1
    print(f"within {100 * TOLERANCE:g} % of the design")
    return 0


if __name__ == "__main__":
    sys.exit(main())
