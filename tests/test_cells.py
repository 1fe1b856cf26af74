import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
sys.path.insert(0, str(ROOT / "cells" / "generate"))


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["opamp", "bias", "trimdrv"])
def test_generated_schematics_are_up_to_date(name):
    module = load(ROOT / "cells" / "generate" / f"{name}_sch.py")
    assert (ROOT / "cells" / f"{name}.sch").read_text() == module.text


def instances(path):
    for line in path.read_text().splitlines():
        if line and line[0] in "XxRrCcLlVvIiEeGgBbMm" and not line.startswith(("*", ".")):
            yield line.split()


@pytest.mark.parametrize("name", ["opamp", "bias", "trimdrv", "tgate_lowq", "tgate_hiq"])
def test_leaf_cells_hold_only_kit_devices(name):
    netlist = ROOT / "build" / "cells" / f"{name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make netlists")
    for fields in instances(netlist):
        assert fields[0][0] in "Xx", f"{name}: {fields[0]} is not a kit device"
        model = [field for field in fields[1:] if "=" not in field][-1]
        assert model in KIT_DEVICES, f"{name}: {fields[0]} uses {model}"


@pytest.mark.parametrize("name", ["section_lowq", "section_hiq", "venquad"])
def test_upper_levels_repeat_instances_instead_of_m(name):
    for fields in instances(ROOT / "cells" / f"{name}.spice"):
        if fields[0][0] in "Xx" and not any(device in fields for device in KIT_DEVICES):
            assert not any(re.match(r"m=", field) for field in fields), " ".join(fields)


def test_sections_wire_trim_bits_in_order():
    for name in ("section_lowq", "section_hiq"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for bit in range(4):
            switches = re.findall(rf"^XS\w+_{bit} \S+ \S+ (\S+) (\S+) vdd vss tgate_\w+$", text, re.M)
            assert len(switches) == 3
            assert all(pair == (f"t{bit}", f"tb{bit}") for pair in switches)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_rppd_is_not_silent_in_noise(tmp_path):
    libs = PDK / "models"
    (tmp_path / "corner.inc").write_text(
        f".lib {libs}/cornerRES.lib res_typ\n.temp 27\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {PDK}/osdi/r3_cmc.osdi\n")
    shutil.copy(ROOT / "tests" / "cases" / "rppd_noise.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    ohms = float(re.search(r"ohms = (\S+)", run.stdout).group(1))
    density = float(re.search(r"density = (\S+)", run.stdout).group(1))
    expected = (4 * 1.380649e-23 * 300.15 * ohms) ** 0.5
    assert 2000 < ohms < 2500
    assert density == pytest.approx(expected, rel=0.05)


def chain(text, name):
    """Units and switches of one resistor in netlist order: ('r', a, b) or ('s', bit, a, b)."""
    items = []
    for line in text.splitlines():
        unit = re.match(rf"^XR{name}_\S+ (\S+) (\S+) vss rppd ", line)
        switch = re.match(rf"^XS{name}_(\d) (\S+) (\S+) t\d tb\d vdd vss tgate_\w+$", line)
        if unit:
            items.append(("r", unit.group(1), unit.group(2)))
        elif switch:
            items.append(("s", int(switch.group(1)), switch.group(2), switch.group(3)))
    return items


def units_between(items, start, end):
    """Series units on the path from start to end through the units alone, or None."""
    edges = {}
    for item in items:
        if item[0] == "r":
            edges.setdefault(item[1], []).append(item[2])
            edges.setdefault(item[2], []).append(item[1])
    distance = {start: 0}
    frontier = [start]
    while frontier:
        node = frontier.pop(0)
        for other in edges.get(node, []):
            if other not in distance:
                distance[other] = distance[node] + 1
                frontier.append(other)
    return distance.get(end)


@pytest.mark.parametrize("section", ["section_lowq", "section_hiq"])
def test_segments_sit_at_x_with_the_smallest_nearest(section):
    text = (ROOT / "cells" / f"{section}.spice").read_text()
    for name in ("r1", "r2", "r3"):
        switches = {item[1]: item[2:] for item in chain(text, name) if item[0] == "s"}
        assert sorted(switches) == [0, 1, 2, 3]
        # bit 0 touches x, and each segment spans 2^bit units
        assert "x" in switches[0]
        for bit, (a, b) in switches.items():
            assert units_between(chain(text, name), a, b) == 2 ** bit, (name, bit)
        for bit in (1, 2, 3):
            assert set(switches[bit]) & set(switches[bit - 1]), (name, bit)
