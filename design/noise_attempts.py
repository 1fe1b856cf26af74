"""Output noise of design variants within the MIM budget, on the schematic at typ.

Run from the project root after `make all`: python3 design/noise_attempts.py
Each variant is typed out into its own copy of the project under
build/noise/NAME, and the noise bench runs there through signoff on the
schematic. The resistors are predistorted for the finite op-amp as usual,
but not refitted from transistor runs, which moves Q by a few tenths of a
percent and the noise by far less.
"""

import json
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# name: (lowq units, hiq units, larger-R2 root, op-amp tail units)
VARIANTS = {
    "as_built": ((34, 8), (224, 3), False, 7),
    "split_11_percent": ((26, 6), (234, 3), False, 7),
    "split_19_percent": ((42, 10), (214, 3), False, 7),
    "ratio_at_margin": ((44, 10), (212, 3), False, 7),
    "larger_r2_root": ((34, 8), (224, 3), True, 7),
    "tail_doubled": ((34, 8), (224, 3), False, 14),
    "budget_filled": ((35, 8), (230, 3), False, 7),
}

TYPE_OUT = """
import sys
sys.path.insert(0, "design")
import mfb, sections
sections.CAP_UNITS.update({{"lowq": {lowq}, "hiq": {hiq}}})
if {larger}:
    mfb.pick_smaller_r2 = lambda roots: max(roots, key=lambda values: values[1])
for path, text in sections.outputs().items():
    path.write_text(text)
print(sections.design()["mim_um2"])
"""


def copy_project(folder):
    if folder.exists():
        shutil.rmtree(folder)
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__")
    shutil.copytree(ROOT, folder, ignore=ignore)
    shutil.copytree(ROOT / "build" / "cells", folder / "build" / "cells")


def run_variant(name, lowq, hiq, larger, tail):
    folder = ROOT / "build" / "noise" / name
    copy_project(folder)
    typed = subprocess.run([sys.executable, "-c", TYPE_OUT.format(lowq=lowq, hiq=hiq, larger=larger)],
                           cwd=folder, capture_output=True, text=True)
    if typed.returncode != 0:
        return None, f"design failed: {typed.stderr.strip().splitlines()[-1]}"
    mim = float(typed.stdout.split()[-1])
    if tail != 7:
        opamp = folder / "build" / "cells" / "opamp.spice"
        text, count = re.subn(r"^(XMT tail ib vdd vdd sg13_hv_pmos) w=\S+ (l=\S+) ng=\S+",
                              rf"\1 w={4 * tail}u \2 ng={tail}", opamp.read_text(), flags=re.M)
        if count != 1:
            return None, "tail device not found in the op-amp netlist"
        opamp.write_text(text)
    command = ["signoff", "sim", "signoff/venquad.toml", "noise", "--corner", "typ", "--samples", "0",
               "--schematic"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    found = re.search(r"vn_uvrms=([0-9.eE+-]+)", run.stdout)
    if not found:
        return None, f"noise bench failed: {(run.stdout + run.stderr).strip()[-300:]}"
    return (mim, float(found.group(1))), None


def main():
    results = {}
    failed = 0
    for name, (lowq, hiq, larger, tail) in VARIANTS.items():
        figures, error = run_variant(name, lowq, hiq, larger, tail)
        if error:
            failed += 1
            print(f"{name}: {error}")
            continue
        mim, noise = figures
        share = lowq[0] + lowq[1]
        results[name] = {"mim_um2": mim, "noise_uvrms": noise, "lowq_units": lowq, "hiq_units": hiq}
        print(f"{name}: A {lowq[0]}+{lowq[1]} units ({100 * share / (share + sum(hiq)):.0f} %), "
              f"B {hiq[0]}+{hiq[1]} units, MIM {mim:.0f} um^2, noise {noise:.1f} uVrms")
    (ROOT / "build" / "noise" / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
