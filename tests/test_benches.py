import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError  # noqa: E402
from benches.trimmed import figures, trimmed_deck  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.trim import pick_code  # noqa: E402


def ladder(code):
    """Edge of an ideal trim ladder: 23 base units and 29.5 units at 20 kHz."""
    return 20e3 * 29.5 / (23 + code)


class Counted:
    def __init__(self, edge):
        self.edge, self.asked = edge, []

    def __call__(self, code):
        self.asked.append(code)
        return self.edge(code)


# trim search

@pytest.mark.parametrize("target, expected", [(ladder(6), 6), (ladder(6) * 0.999, 6), (ladder(7) * 1.001, 7),
                                              (ladder(0) * 1.1, 0), (ladder(15) * 0.9, 15)])
def test_search_takes_the_nearest_code(target, expected):
    edge = Counted(ladder)
    code, edges = pick_code(edge, range(16), target)
    assert code == expected
    assert len(set(edge.asked)) <= 6
    assert set(edges) == set(edge.asked)


def test_search_picks_either_neighbour_by_distance():
    # a target just off the middle of a step, on either side
    middle = math.sqrt(ladder(9) * ladder(10))
    assert pick_code(ladder, range(16), middle * 1.0005)[0] == 9
    assert pick_code(ladder, range(16), middle * 0.9995)[0] == 10


def test_search_agrees_with_a_full_sweep_on_every_target():
    edges = [ladder(code) for code in range(16)]
    for step in range(200):
        target = 13e3 + 40.0 * step
        nearest = min(range(16), key=lambda code: abs(edges[code] - target))
        assert pick_code(lambda code: edges[code], range(16), target)[0] == nearest


def test_search_rejects_garbled_input():
    with pytest.raises(MeasureError):
        pick_code(ladder, [3], 20e3)
    with pytest.raises(MeasureError):
        pick_code(ladder, [5, 4, 3], 20e3)
    with pytest.raises(MeasureError):
        pick_code(lambda code: float("nan"), range(16), 20e3)
    with pytest.raises(MeasureError):
        pick_code(lambda code: -1.0, range(16), 20e3)


# trimmed decks

ENVIRONMENT = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/netlist.spice"}


def test_trimmed_deck_sets_the_code_after_the_header(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("Case deck\n.include cells/venquad.spice\n.include benches/pins.spice\nR1 a 0 1\n.end\n")
    lines = trimmed_deck(deck, 13, ENVIRONMENT).splitlines()
    assert lines[:4] == ["Case deck", ".include /run/header.spice", ".include /run/netlist.spice", ".param code=13"]
    assert f".include {ROOT / 'cells' / 'venquad.spice'}" in lines
    assert f".include {ROOT / 'benches' / 'pins.spice'}" in lines
    assert lines.index(".param code=13") < lines.index(f".include {ROOT / 'benches' / 'pins.spice'}")


def test_trimmed_deck_refuses_its_own_code_or_no_title(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text("Case deck\n.param code=6\n.end\n")
    with pytest.raises(BenchError, match="own code"):
        trimmed_deck(deck, 6, ENVIRONMENT)
    deck.write_text(".include cells/venquad.spice\n.end\n")
    with pytest.raises(BenchError, match="title"):
        trimmed_deck(deck, 6, ENVIRONMENT)


def test_figures_are_read_from_measure_and_print_lines():
    log = "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                     "vsg_a               =  1.065702e+00",
                     "recovery from vss 290.4 us, from vdd 261.2 us",
                     "overload_recovery_us = 2.9037600000e+02",
                     "back = -4e-3"])
    assert figures(log) == [("vsg_a", "1.065702e+00"), ("overload_recovery_us", "2.9037600000e+02"),
                            ("back", "-4e-3")]
    assert figures("no figures here\n") == []


# pin include

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_pins_follow_the_code_the_supply_and_their_held_levels(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "pins_levels.sp", tmp_path)
    shutil.copy(ROOT / "benches" / "pins.spice", tmp_path)
    run = subprocess.run(["ngspice", "-b", "pins_levels.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    levels = {name: [float(value) for value in values.split()]
              for name, values in re.findall(r"^(full|dip|moved|pulse) (.+)$", run.stdout, re.M)}
    # code 9 sets trim3 and trim0; trim2 is held at 1.2 V from its own source; en follows vdd
    assert levels["full"] == pytest.approx([3.0, 1.2, 0.0, 3.0, 3.0], abs=1e-3)
    assert levels["dip"] == pytest.approx([2.0, 1.2, 0.0, 2.0, 2.0], abs=1e-3)
    assert levels["moved"] == pytest.approx([2.0, 1.2, 0.7, 2.0, 2.0], abs=1e-3)
    # en from its own source: 0.4 V, then 1.9 V from 2 us for 3 us
    assert levels["pulse"] == pytest.approx([0.4, 1.9, 0.4], abs=1e-3)
