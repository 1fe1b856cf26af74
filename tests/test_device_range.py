import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEAVES = ["opamp", "bias", "control", "tgate_lowq", "tgate_hiq"]
WRITTEN = [ROOT / "cells" / f"{name}.spice" for name in ("section_lowq", "section_hiq", "venquad")]
EXTRACTED_RUN = ROOT / "build" / "device_range"

# fitted range of the kit's HV models, in um
L_RANGE = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
W_FINGER_MIN = 0.30
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def micrometres(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not found or found.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read {text!r} as a length")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def hv_devices(text):
    """(name, model, w per finger, l) of every sg13_hv device, lengths in um."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [field for field in fields[1:] if field in L_RANGE]
        if not models:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"no w or l on {fields[0]}")
        fingers = int(sizes.get("ng", "1"))
        yield fields[0], models[0], micrometres(sizes["w"]) / fingers, micrometres(sizes["l"])


def outside(text):
    """Names of the devices outside their model's range, with the reason."""
    found = []
    for name, model, width, length in hv_devices(text):
        low, high = L_RANGE[model]
        if not low - 1e-9 <= length <= high + 1e-9:
            found.append(f"{name} {model} L {length:g} um")
        if width < W_FINGER_MIN - 1e-9:
            found.append(f"{name} {model} W {width:g} um per finger")
    return found


def case(name):
    text = (CASES / "device_range.spice").read_text()
    return re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)


def test_devices_inside_the_range_pass():
    assert [device[0] for device in hv_devices(case("inside"))] == ["XN1", "XN2", "XP1", "XP2"]
    assert outside(case("inside")) == []


def test_every_device_outside_the_range_is_named():
    assert outside(case("outside")) == ["XN3 sg13_hv_nmos L 12 um", "XN4 sg13_hv_nmos L 0.4 um",
                                        "XP3 sg13_hv_pmos L 100 um", "XP4 sg13_hv_pmos W 0.25 um per finger",
                                        "XP5 sg13_hv_pmos L 0.35 um"]


def test_a_device_without_its_size_fails():
    with pytest.raises(ValueError):
        outside("XM1 d g s b sg13_hv_nmos w=1u ng=1\n")
    with pytest.raises(ValueError):
        outside("XM1 d g s b sg13_hv_nmos w=1u l=1x\n")


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_netlists_stay_inside_the_range(name):
    netlist = ROOT / "build" / "cells" / f"{name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make netlists")
    assert outside(netlist.read_text()) == []


@pytest.mark.parametrize("netlist", WRITTEN, ids=lambda path: path.stem)
def test_written_netlists_stay_inside_the_range(netlist):
    assert outside(netlist.read_text()) == []


def test_extracted_section_hiq_stays_inside_the_range():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is needed to extract section_hiq")
    if not (ROOT / "build" / "gds" / "section_hiq.gds").exists():
        pytest.fail("build/gds/section_hiq.gds is missing: run make gds")
    # the hiq bench at typ extracts the drawn section on the way
    run = subprocess.run(["signoff", "sim", "signoff/section_hiq.toml", "hiq", "--corner", "typ",
                          "--out", str(EXTRACTED_RUN)], cwd=ROOT, capture_output=True, text=True)
    extracted = EXTRACTED_RUN / "netlists" / "section_hiq.spice"
    assert run.returncode == 0 and extracted.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    text = extracted.read_text()
    assert len(list(hv_devices(text))) > 100
    assert outside(text) == []
