import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

from benches.model import offset_sigma, opamp_devices  # noqa: E402
from mfb import response as mfb_response  # noqa: E402
from model.budget import unit_sigma  # noqa: E402
from model.venquad import (SECTIONS, Amplifier, Blocks, Filter, ModelError, Values, fit_gain,  # noqa: E402
                           read_filter, read_section, transfers)

DESIGN = json.loads((ROOT / "design" / "sections.json").read_text())


def single_pole(a0, gbw_hz):
    """A0 wp / (s + wp) as the model's rational form."""
    pole = 2 * math.pi * gbw_hz / a0
    return Amplifier([a0], [1.0, 1.0], pole)


def design_blocks(sections, switch_ohm=1e-3, a0=1e9, gbw_hz=1e15):
    """Blocks built from the design values instead of block runs."""
    units = {}
    for name, section in sections.items():
        for label, resistor in section.resistors.items():
            for key in resistor.units():
                units[key] = DESIGN["sections"][name]["units"][label]["unit_ohm"]
    caps = {key: DESIGN["sections"]["hiq"]["c1_f"] / DESIGN["sections"]["hiq"]["c1_units"]
            for section in sections.values() for key in section.c1 + section.c2}
    freq = list(np.logspace(1, 5, 41))
    return Blocks(temp_c=27.0, unit_ohm=units, unit_body_f={key: 0.0 for key in units}, cap_f=caps,
                  switch_ohm={section.switch: switch_ohm for section in sections.values()},
                  cin_f={name: 0.0 for name in SECTIONS},
                  amplifiers={name: single_pole(a0, gbw_hz) for name in SECTIONS},
                  noise_freq=freq, noise_density={name: [10e-9] * len(freq) for name in SECTIONS},
                  offset_sigma_v={name: 1e-3 for name in SECTIONS})


# nodal equations

@pytest.mark.parametrize("a0, gbw_hz", [(1e9, 1e15), (10 ** (93.7 / 20), 9.8e6), (1e3, 2e6)])
def test_nodal_equations_match_the_section_polynomials(a0, gbw_hz):
    r1, r2, r3, c1, c2 = 1.0e6, 0.94e6, 0.5e6, 30e-12, 7e-12
    freq = np.logspace(1, 6, 51)
    values = Values(r1, r2, r3, c1, c2, 0.0, 0.0)
    signal = transfers(2j * np.pi * freq, values, single_pole(a0, gbw_hz).gain(2j * np.pi * freq))[0]
    assert np.allclose(signal, mfb_response(freq, r1, r2, r3, c1, c2, a0, gbw_hz), rtol=1e-9)


def test_dc_noise_gain_is_one_plus_r2_over_r1():
    values = Values(1.0e6, 0.5e6, 0.3e6, 30e-12, 7e-12, 0.0, 0.0)
    signal, _, _, noise = transfers(0j, values, 1e12)
    assert abs(noise) == pytest.approx(1.5, rel=1e-9)
    assert signal.real == pytest.approx(-0.5, rel=1e-9)


def test_resistor_noise_alone_matches_its_thermal_density():
    """One section with a noiseless op-amp: R2 alone at DC gives 4kTR2 at the output."""
    values = Values(1.0e6, 1.0e6, 0.5e6, 30e-12, 7e-12, 0.0, 0.0)
    _, into_x, _, _ = transfers(0j, values, 1e12)
    four_kt = 4 * 1.380649e-23 * 300.15
    assert four_kt / values.r2 * abs(into_x) ** 2 == pytest.approx(four_kt * values.r2, rel=1e-6)


def test_fit_recovers_a_known_op_amp():
    freq = np.logspace(0, 7.3, 200)
    s = 2j * np.pi * freq
    known = 1e5 * (1 + s / 2e8) / ((1 + s / 600) * (1 + s / 3e7) * (1 + s / 1.5e8))
    amplifier, error = fit_gain(freq, known)
    assert error < 1e-6
    assert np.allclose(amplifier.gain(s), known, rtol=1e-6)


# the design values move the model

def test_design_values_give_the_chebyshev_edge_and_ripple():
    figures = Filter(read_filter(), design_blocks(read_filter()), 6).figures()
    assert 19e3 < figures["edge_hz"] < 21e3
    assert figures["ripple_db"] < 0.8


def test_a_fourth_c2b_unit_moves_the_model_ripple_out(tmp_path):
    netlist = (ROOT / "cells" / "section_hiq.spice").read_text()
    last = [line for line in netlist.splitlines() if line.startswith("XC2_")][-1]
    extra = netlist.replace(last, last + "\n" + last.replace("XC2_3", "XC2_4"))
    (tmp_path / "section_hiq.spice").write_text(extra)
    sections = read_filter()
    sections["hiq"] = read_section("hiq", tmp_path / "section_hiq.spice")
    assert len(sections["hiq"].c2) == 4
    blocks = design_blocks(read_filter())
    nominal = Filter(read_filter(), blocks, 6).figures()
    faulty = Filter(sections, blocks, 6).figures()
    assert nominal["ripple_db"] < 0.8 < faulty["ripple_db"]


def test_a_line_the_model_cannot_read_fails(tmp_path):
    netlist = (ROOT / "cells" / "section_lowq.spice").read_text()
    (tmp_path / "section_lowq.spice").write_text(netlist.replace(".ends", "Rstray x vss 1meg\n.ends"))
    with pytest.raises(ModelError, match="not understood"):
        read_section("lowq", tmp_path / "section_lowq.spice")


def test_every_unit_counts():
    sections = read_filter()
    for name, section in sections.items():
        units = DESIGN["trim"]["base_units"] + sum(DESIGN["trim"]["segment_units"])
        assert all(len(resistor.units()) == units for resistor in section.resistors.values())
        assert (len(section.c1), len(section.c2)) == (DESIGN["sections"][name]["c1_units"],
                                                       DESIGN["sections"][name]["c2_units"])


def test_a_shorted_segment_keeps_its_switch_resistance():
    sections = read_filter()
    low = design_blocks(sections, switch_ohm=1e-3)
    high = design_blocks(sections, switch_ohm=5e3)
    # code 0 shorts every segment, code 15 none
    assert Filter(sections, high, 0).values["hiq"].r2 > Filter(sections, low, 0).values["hiq"].r2
    assert Filter(sections, high, 15).values["hiq"].r2 == pytest.approx(Filter(sections, low, 15).values["hiq"].r2)


# mismatch

def test_offset_of_the_pair_alone_is_its_threshold_sigma():
    """A pair with only threshold mismatch and no mirror contribution."""
    pair = [{"name": "m1", "kind": "pmos", "w_um": 100.0, "l_um": 1.0, "m": 1},
            {"name": "m2", "kind": "pmos", "w_um": 100.0, "l_um": 1.0, "m": 1}]
    mirror = [{"name": "m3", "kind": "nmos", "w_um": 10.0, "l_um": 10.0, "m": 1},
              {"name": "m4", "kind": "nmos", "w_um": 10.0, "l_um": 10.0, "m": 1}]
    operating = {"m1": {"gm": 1e-4, "ids": 5e-6}, "m2": {"gm": 1e-4, "ids": 5e-6},
                 "m3": {"gm": 1e-12, "ids": 5e-6}, "m4": {"gm": 1e-12, "ids": 5e-6}}
    kit = {"pmos": {"delvto": 0.005, "factuo": 0.0, "dw": 0.0, "dl": 0.0},
           "nmos": {"delvto": 0.007, "factuo": 0.0, "dw": 0.0, "dl": 0.0}}
    assert offset_sigma(pair, mirror, operating, kit) == pytest.approx(math.sqrt(2) * 0.0005, rel=1e-6)


def test_op_amp_pair_and_mirror_are_found_by_their_nets():
    netlist = ROOT / "build" / "cells" / "opamp.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make netlists")
    pair, mirror = opamp_devices(netlist)
    assert {device["gate"] for device in pair} == {"inp", "inn"}
    assert {device["kind"] for device in mirror} == {"nmos"}


def test_unit_sigma_follows_the_kit_area_law():
    kit = {"rsh_pct_um": 1.5, "w_um": 0.0, "l_um": 0.0, "cap_um": 1.0}
    assert unit_sigma("0.5x20", "rppd", kit) == pytest.approx(0.015 / math.sqrt(0.506 * 20), rel=1e-9)
    assert unit_sigma("24.2x24.2", "cap", {"cap_um": 0.01}) == pytest.approx(0.01 / 24.2, rel=1e-9)
