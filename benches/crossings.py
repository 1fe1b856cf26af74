"""Each block's shortest bench at the crossings of the specification's ranges.

Run by `make crossings`, outside CI. Writes every run's output to
build/crossings/ and a summary of the figures and rows to
build/crossings/summary.txt, misses and failed runs included.
"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["fast_low_supply", "slow_hot", "slow_fast_passives", "fast_slow_passives", "fast_cold"]

# bias, op-amp, whole filter idle, response with trim, both loops
BENCHES = ["startup", "opamp_ac", "dc", "response", "stability"]


def main():
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    summary = []
    failed = 0
    for corner in CORNERS:
        for bench in BENCHES:
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            text = run.stdout + run.stderr
            (folder / f"{bench}_{corner}.log").write_text(" ".join(command) + "\n" + text)
            figures = [line for line in text.splitlines() if re.match(rf"{bench} {corner}\b", line)]
            rows = [line for line in text.splitlines() if line.startswith("row ")]
            if not figures:
                failed += 1
                rows.append(f"run failed (exit {run.returncode}), no figures")
            elif run.returncode != 0:
                rows.append(f"exit {run.returncode}: a row missed")
            summary.append(f"## {corner} {bench}")
            summary += figures + rows + [""]
            print(f"{corner} {bench}: exit {run.returncode}, {len(figures)} figure lines, {len(rows)} rows")
    (folder / "summary.txt").write_text("\n".join(summary))
    print(f"summary in {folder.relative_to(ROOT)}/summary.txt, {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
