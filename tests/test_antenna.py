import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "antenna.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


def test_clean_report_passes():
    result = run("--report", CASES / "antenna_clean.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["antenna: pass (no Ant.* items)"]


def test_ant_b_items_are_counted_per_rule():
    result = run("--report", CASES / "antenna_ant_b.lyrdb")
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "Ant.b_Metal5: FAIL, 2 items",
        "Ant.b_TopMetal1: FAIL, 1 item",
        "antenna: FAIL, 3 Ant.* items",
    ]


def unreadable(tmp_path, name):
    if name == "garbled":
        return CASES / "antenna_garbled.lyrdb"
    if name == "missing":
        return tmp_path / "none.lyrdb"
    path = tmp_path / f"{name}.lyrdb"
    if name == "empty":
        path.write_text("\n")
    else:
        text = (CASES / "antenna_ant_b.lyrdb").read_text()
        path.write_text(text.replace("<category>'Ant.b_TopMetal1'</category>", "<category/>"))
    return path


@pytest.mark.parametrize("name", ["garbled", "missing", "empty", "no category"])
def test_a_report_that_cannot_be_read_fails(tmp_path, name):
    result = run("--report", unreadable(tmp_path, name))
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("antenna: FAIL, "), result.stdout


def test_a_deck_that_crashes_fails(tmp_path):
    deck = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    deck.parent.mkdir(parents=True)
    deck.write_text("import sys\nprint('Traceback (most recent call last):')\nsys.exit(1)\n")
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\0")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    result = run(gds, "cell", "--run-dir", tmp_path / "run", environment=environment)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout.startswith("antenna: FAIL, the deck stopped (exit 1)"), result.stdout
