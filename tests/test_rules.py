import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
RULES = ROOT / "layout" / "rules.py"
CHECKS = ("LU.b", "wide-metal spacing", "centroids")


def run(*arguments, folder):
    return subprocess.run([PYTHON, *map(str, arguments)], capture_output=True, text=True, cwd=folder)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    probe = run("-c", "import klayout.db", folder=folder)
    assert probe.returncode == 0, f"{PYTHON} cannot import klayout.db\n{probe.stderr}"
    drawn = run(ROOT / "tests" / "cases" / "rules_cases.py", folder, folder=folder)
    assert drawn.returncode == 0, drawn.stderr
    return folder


# case, the check that must fail (None for a clean case), text that the output must hold
VERDICTS = [
    ("latchup_near", None, ["LU.b: pass (1 N+ area, farthest 15.6 um from a tie)"]),
    ("latchup_far", "LU.b", ["farthest 25.6 um", "N+ at (0.00, 0.00; 0.60, 1.13) um"]),
    ("latchup_long", "LU.b", ["farthest 35.0 um", "N+ at (5.00, 0.00; 20.00, 1.13) um"]),
    ("metal2_pass", None, []),
    ("metal2_fail", "wide-metal spacing", [
        "FAIL, 1 violation\n", "Metal2 M2.e at (0.50, 0.00; 0.70, 5.00) um: 0.200 um, needs 0.24 um"]),
    ("metal2_wide_pass", None, []),
    ("metal2_wide_fail", "wide-metal spacing", [
        "FAIL, 1 violation\n", "Metal2 M2.f at (12.00, 0.00; 12.40, 20.00) um: 0.400 um, needs 0.6 um"]),
    ("metal1_pass", None, []),
    ("metal1_fail", "wide-metal spacing", [
        "FAIL, 1 violation\n", "Metal1 M1.e at (0.40, 0.00; 0.60, 2.00) um: 0.200 um, needs 0.22 um"]),
    ("topmetal2_pass", None, []),
    ("topmetal2_fail", "wide-metal spacing", [
        "FAIL, 1 violation\n", "TopMetal2 TM2.bR at (6.00, 0.00; 10.00, 60.00) um: 4.000 um, needs 5 um"]),
    ("centroids_mirrored", None, ["r1 (17.25, 12.50), r2 (17.25, 12.50), r3 (17.25, 12.50), spread 0.00 um"]),
    ("centroids_interleaved", "centroids", ["spread 4.00 um exceeds 0.5 um"]),
    ("centroids_unknown", "centroids", ["unknown text 'r4' on a unit at (10.25, 12.50) um"]),
]


@pytest.mark.parametrize("case, failing, expected", VERDICTS, ids=[case for case, _, _ in VERDICTS])
def test_case_gets_its_verdict(cases, case, failing, expected):
    result = run(RULES, cases / f"{case}.gds", folder=cases)
    output = result.stdout + result.stderr
    lines = result.stdout.splitlines()

    assert result.returncode == (1 if failing else 0), output
    assert lines[-1] == ("rules: FAIL" if failing else "rules: pass"), output
    for check in CHECKS:
        verdict = "FAIL" if check == failing else "pass"
        assert sum(line.startswith(f"{check}: {verdict}") for line in lines) == 1, output
    for text in expected:
        assert text in result.stdout, output


@pytest.mark.parametrize("arguments", [
    ["nothing.gds"],
    ["junk.gds"],
    ["empty.gds"],
    ["metal1_pass.gds", "--top", "nothing"],
], ids=["missing file", "unreadable file", "empty layout", "missing top cell"])
def test_a_check_that_cannot_run_exits_2(cases, arguments):
    (cases / "junk.gds").write_text("not a stream file\n")
    result = run(RULES, *arguments, folder=cases)
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("rules: FAIL"), result.stdout
