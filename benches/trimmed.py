"""A plain deck run on the trimmed filter: the trim search first, then the deck at the code found.

Run by signoff as a command bench: python3 benches/trimmed.py DECK. The deck
leaves code unset, reads its pins from benches/pins.spice, and prints its
figures as "name = number"; they are printed again here beside the code.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError, ngspice, report, setting  # noqa: E402
from benches.search import search_code  # noqa: E402
from measure import MeasureError  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOCAL_INCLUDE = re.compile(r"^\.include\s+((?:cells|benches)/\S+)\s*$", re.M | re.I)


def trimmed_deck(deck, code, environment):
    """The deck with the run's header and netlist, its own includes from the project and the code set."""
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError(f"{deck} has no title line")
    body = LOCAL_INCLUDE.sub(lambda found: f".include {ROOT / found.group(1)}", "\n".join(lines[1:]))
    if re.search(r"^\.param\s+code\s*=", body, re.M | re.I):
        raise BenchError(f"{deck} sets its own code")
    return "\n".join([lines[0], f".include {environment['SIGNOFF_HEADER']}",
                      f".include {environment['SIGNOFF_NETLIST']}", f".param code={code}", body]) + "\n"


def figures(log):
    return [(found.group(1), found.group(2)) for found in map(FIGURE.match, log.splitlines()) if found]


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: benches/trimmed.py DECK")
    deck = ROOT / sys.argv[1]
    if not deck.is_file():
        raise BenchError(f"no deck {sys.argv[1]}")
    environment, folder = setting(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    code, edges = search_code(folder, environment)

    path = folder / deck.name
    path.write_text(trimmed_deck(deck, code, environment))
    ngspice(folder, path, deck.stem)
    found = figures((folder / f"{path.stem}.log").read_text())
    if not found:
        raise BenchError(f"{deck.name} printed no figure")
    print(f"trim_code = {code}")
    print(f"search_edge_khz = {edges[code] / 1e3:.4f}")
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    report(main, [MeasureError])
