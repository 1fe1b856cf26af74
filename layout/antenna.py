# The kit's antenna deck on a GDS, judged by the Ant.* items in its report

import argparse
import collections
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CannotRun(Exception):
    pass


def run_deck(gds, top, folder):
    if "PDK_ROOT" not in os.environ:
        raise CannotRun("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not deck.is_file():
        raise CannotRun(f"no deck {deck}")
    if not Path(gds).is_file():
        raise CannotRun(f"no file {gds}")

    # An old report must never stand in for this run's.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    command = [sys.executable, str(deck), f"--path={gds}", f"--topcell={top}", "--mp=1", "--antenna_only",
               f"--run_dir={folder}"]
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)

    # The deck exits 1 both on violations and when KLayout fails, so only
    # its closing line tells a finished run.
    text = (folder / "deck.log").read_text(errors="replace")
    if result.returncode not in (0, 1) or "Completed running Antenna checks." not in text:
        raise CannotRun(f"the deck stopped (exit {result.returncode}), see {folder / 'deck.log'}")
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise CannotRun(f"{len(reports)} antenna reports in {folder}")
    return reports[0], result.returncode


def read_report(path):
    """Ant.* items per rule."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"no report {path}")
    if not path.read_text(errors="replace").strip():
        raise CannotRun(f"report {path} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise CannotRun(f"{path} is not a report database")

    counts = collections.Counter()
    for number, item in enumerate(root.find("items").iter("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule.startswith("Ant."):
            raise CannotRun(f"item {number} of {path} has no Ant.* category ({rule or 'none'})")
        counts[rule] += 1
    return counts


def main():
    parser = argparse.ArgumentParser(description="Run the kit's antenna deck and count its Ant.* items.")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("top", nargs="?", help="top cell")
    parser.add_argument("--run-dir", type=Path, help="deck's folder (default build/antenna/TOP)")
    parser.add_argument("--report", help="judge this report instead of running the deck")
    arguments = parser.parse_args()
    if not arguments.report and not (arguments.gds and arguments.top):
        parser.error("give a GDS and its top cell, or --report")

    try:
        if arguments.report:
            report, status = arguments.report, None
        else:
            folder = arguments.run_dir or ROOT / "build" / "antenna" / arguments.top
            report, status = run_deck(arguments.gds, arguments.top, folder)
        counts = read_report(report)
        if status == 1 and not counts:
            raise CannotRun(f"the deck failed with a clean report {report}")
    except CannotRun as error:
        print(f"antenna: FAIL, {error}")
        return 2

    for rule, count in sorted(counts.items()):
        print(f"{rule}: FAIL, {count} {'item' if count == 1 else 'items'}")
    total = sum(counts.values())
    print(f"antenna: FAIL, {total} Ant.* items" if total else "antenna: pass (no Ant.* items)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
