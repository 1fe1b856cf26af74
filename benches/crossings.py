"""Each block's shortest bench at the crossings of the specification's ranges.

Run by `make crossings`, outside CI. Writes every run's output to
build/crossings/ and a summary of the figures and rows to
build/crossings/summary.txt, misses and failed runs included. Runs go in
parallel, each on one core, at most eight at once.
"""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["fast_low_supply", "slow_hot", "slow_fast_passives", "fast_slow_passives", "fast_cold"]

# bias, op-amp, whole filter idle, response with trim, both loops, recovery with trim, supply rejection
BENCHES = ["startup", "opamp_ac", "dc", "response", "stability", "overload", "brownout", "psrr"]


def run(corner, bench, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder / "runs" / f"{bench}_{corner}")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{bench}_{corner}.log").write_text(" ".join(command) + "\n" + text)
    figures = [line for line in text.splitlines() if re.match(rf"{bench} {corner}\b", line)]
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    if not figures:
        rows.append(f"run failed (exit {done.returncode}), no figures")
    elif done.returncode != 0:
        rows.append(f"exit {done.returncode}: a row missed")
    return figures, rows, done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=8, help="runs at once (at most 8)")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [(corner, bench) for corner in CORNERS for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 8))) as pool:
        results = dict(zip(pairs, pool.map(lambda pair: run(*pair, folder), pairs)))
    summary = []
    failed = 0
    for (corner, bench), (figures, rows, code) in results.items():
        failed += not figures
        summary.append(f"## {corner} {bench}")
        summary += figures + rows + [""]
        print(f"{corner} {bench}: exit {code}, {len(figures)} figure lines, {len(rows)} rows")
    (folder / "summary.txt").write_text("\n".join(summary))
    print(f"summary in {folder.relative_to(ROOT)}/summary.txt, {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
