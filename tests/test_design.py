import itertools
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

from cascade import Biquad, CascadeError, assign_gains, order_by_q, parse_polynomial, plan  # noqa: E402
from mfb import (SynthesisError, pick_smaller_r2, pole_pair, predistort, resistor_roots,  # noqa: E402
                 response)


# ordering, Continuous Time Active Analog Filters, Example 10.4

@pytest.mark.parametrize("qs", list(itertools.permutations([10.86, 10.12, 5.025])))
def test_lowest_q_goes_first_in_any_input_order(qs):
    order = order_by_q(qs)
    assert [qs[index] for index in order] == [5.025, 10.12, 10.86]


def test_ordering_rejects_a_garbled_q():
    with pytest.raises(CascadeError):
        order_by_q([1.2, float("nan")])
    with pytest.raises(CascadeError):
        order_by_q([1.2, -0.5])
    with pytest.raises(CascadeError):
        order_by_q([])


# gain assignment, Example 10.7

def test_example_gains_for_an_overall_gain_of_40():
    gains = assign_gains([5, 35.7, 392.7], 40)
    assert gains == pytest.approx([8, 0.14, 0.0909], abs=5e-4)
    assert math.prod(gains) * 392.7 == pytest.approx(40)


def test_gain_assignment_rejects_garbled_products():
    with pytest.raises(CascadeError):
        assign_gains([5, 0, 392.7], 40)
    with pytest.raises(CascadeError):
        assign_gains([], 1)


# our two sections

@pytest.mark.parametrize("names", [("lowq", "hiq"), ("hiq", "lowq")])
def test_venquad_sections_come_out_low_q_first(names):
    texts = {"lowq": "s^2+0.8466s+0.3563", "hiq": "s^2+0.3508s+1.0636"}
    sections = [parse_polynomial(name, texts[name]) for name in names]
    cascade = plan(sections)
    assert [section.name for section, gain in cascade] == ["lowq", "hiq"]
    assert [gain for section, gain in cascade] == pytest.approx([-1.000, -0.944], abs=5e-4)
    assert cascade[0][0].f0(20e3) == pytest.approx(11.94e3, rel=1e-3)
    assert cascade[1][0].q == pytest.approx(2.940, rel=1e-3)


def test_peaks_of_the_cascade_sit_at_the_output_level():
    sections = [parse_polynomial("lowq", "s^2+0.8466s+0.3563"), parse_polynomial("hiq", "s^2+0.3508s+1.0636")]
    (first, gain_a), (second, gain_b) = plan(sections)
    w = np.logspace(-3, 1, 20000)
    inner = np.abs(gain_a * first.h(w))
    outer = np.abs(gain_a * gain_b * first.h(w) * second.h(w))
    assert inner.max() == pytest.approx(1.0, abs=1e-4)
    assert outer.max() == pytest.approx(1.0, abs=1e-4)
    assert 20 * math.log10(outer[0]) == pytest.approx(-0.50, abs=0.01)


@pytest.mark.parametrize("text", ["s^2+0.3508s", "s^3+1s+2", "s^2+abcs+1.0", "s^2+-0.35s+1.06", ""])
def test_garbled_polynomial_fails_clearly(text):
    with pytest.raises(CascadeError, match="section"):
        parse_polynomial("bad", text)


def test_biquad_rejects_zero_coefficient():
    with pytest.raises(CascadeError):
        Biquad("bad", 0.0, 1.0)


# MFB synthesis

C_UNIT = 3.758e-12
HIQ = dict(f0=1.0313 * 20e3, q=2.9399, gain=0.9442, c1=226 * C_UNIT, c2=3 * C_UNIT)


def test_both_roots_realise_the_section_and_the_smaller_r2_is_taken():
    roots = resistor_roots(**HIQ)
    assert roots[0][1] < roots[1][1]
    for r1, r2, r3 in roots:
        f0, q, dc = pole_pair(r1, r2, r3, HIQ["c1"], HIQ["c2"])
        assert f0 == pytest.approx(HIQ["f0"], rel=1e-9)
        assert q == pytest.approx(HIQ["q"], rel=1e-9)
        assert dc == pytest.approx(-HIQ["gain"], rel=1e-9)
    assert pick_smaller_r2(roots) == roots[0]
    assert pick_smaller_r2(list(reversed(roots))) == roots[0]
    assert roots[0][1] == pytest.approx(78.2e3, rel=0.01)


def test_ratio_below_the_margin_fails():
    with pytest.raises(SynthesisError, match="4Q"):
        resistor_roots(**dict(HIQ, c1=200 * C_UNIT))


def test_ratio_just_above_the_margin_passes():
    needed = 4 * HIQ["q"] ** 2 * (1 + HIQ["gain"])
    resistor_roots(**dict(HIQ, c1=needed * 1.06 * HIQ["c2"]))


def test_garbled_synthesis_input_fails():
    with pytest.raises(SynthesisError):
        resistor_roots(**dict(HIQ, q=float("nan")))


def test_predistortion_restores_the_pole_pair_with_a_finite_op_amp():
    r1, r2, r3 = predistort(a0=1e5, gbw_hz=8e6, **HIQ)
    f0, q, dc = pole_pair(r1, r2, r3, HIQ["c1"], HIQ["c2"], 1e5, 8e6)
    assert f0 == pytest.approx(HIQ["f0"], rel=1e-6)
    assert q == pytest.approx(HIQ["q"], rel=1e-6)
    ideal = pick_smaller_r2(resistor_roots(**HIQ))
    # without it the finite GBW raises Q by about a percent
    _, q_plain, _ = pole_pair(*ideal, HIQ["c1"], HIQ["c2"], 1e5, 8e6)
    assert q_plain > q * 1.003


def test_response_dc_gain_matches_the_resistor_ratio():
    gain = response([1.0], 100e3, 94.4e3, 80e3, 800e-12, 11e-12)
    assert abs(gain[0]) == pytest.approx(0.944, rel=1e-4)
    assert gain[0].real < 0


# generated netlists are up to date

def test_generated_sections_match_the_design_script():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "sections.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def check_against(record):
    return subprocess.run([sys.executable, str(ROOT / "design" / "sections.py"), "--check", "--committed", str(record)],
                          capture_output=True, text=True)


def moved_record(tmp_path, factor):
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    values["sections"]["hiq"]["predistorted_ohm"]["r2"] *= factor
    record = tmp_path / "sections.json"
    record.write_text(json.dumps(values, indent=2, sort_keys=True) + "\n")
    return record


def test_design_check_names_a_value_moved_by_a_millionth(tmp_path):
    run = check_against(moved_record(tmp_path, 1 + 1e-6))
    assert run.returncode == 1
    assert "design.sections.hiq.predistorted_ohm.r2 differs by 1e-06" in run.stderr


def test_design_check_passes_a_value_moved_in_its_last_digits(tmp_path):
    run = check_against(moved_record(tmp_path, 1 + 1e-13))
    assert run.returncode == 0, run.stderr


def test_design_check_fails_on_a_missing_or_garbled_record(tmp_path):
    run = check_against(tmp_path / "none.json")
    assert run.returncode == 1 and "missing" in run.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"edge_hz": 20000.0, "order": [')
    run = check_against(garbled)
    assert run.returncode == 1 and "not a design record" in run.stderr
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    del values["sections"]["lowq"]["c1_units"]
    garbled.write_text(json.dumps(values))
    run = check_against(garbled)
    assert run.returncode == 1 and "design.sections.lowq differs by inf" in run.stderr


def test_generated_units_give_the_design_values():
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    for name in values["order"]:
        section = values["sections"][name]
        for resistor, unit in section["units"].items():
            wanted = section["predistorted_ohm"][resistor] - (1e3 if (name, resistor) == ("lowq", "r1") else 0)
            base, centre = values["trim"]["base_units"], values["trim"]["code_centre"]
            ohm = unit["unit_ohm"] * base + unit.get("segment_ohm", unit["unit_ohm"]) * centre
            assert ohm == pytest.approx(wanted, rel=2e-3)


def test_segment_scale_keeps_each_trim_step_near_its_share():
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    for section in values["sections"].values():
        for unit in section["units"].values():
            step = unit.get("segment_ohm", unit["unit_ohm"]) / unit["unit_ohm"]
            assert 0.9 < step < 1.1


def test_mim_total_is_counted_and_held_to_its_budget():
    values = json.loads((ROOT / "design" / "sections.json").read_text())
    unit = values["sections"]["hiq"]["cap_side_um"] ** 2
    sections_only = sum((section["c1_units"] + section["c2_units"]) * unit for section in values["sections"].values())
    assert values["mim_um2"] > sections_only
    assert values["mim_um2"] <= 169500


def test_design_fails_above_the_mim_budget(monkeypatch):
    import sections
    monkeypatch.setitem(sections.CAP_UNITS, "hiq", (260, 3))
    with pytest.raises(sections.DesignError, match="budget"):
        sections.design()


def test_opamp_mim_reads_every_cc_device(tmp_path):
    import sections
    schematic = tmp_path / "opamp.sch"
    schematic.write_text(
        "C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=40e-6 l=50e-6 m=1 spiceprefix=X}\n"
        "C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC2 model=cap_cmim w=50e-6 l=40e-6 m=2 spiceprefix=X}\n")
    assert sections.opamp_mim_um2(schematic) == pytest.approx(6000)
    schematic.write_text("C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=abc l=50e-6}\n")
    with pytest.raises(sections.DesignError):
        sections.opamp_mim_um2(schematic)
