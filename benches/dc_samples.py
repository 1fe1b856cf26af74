"""Output offset of the dc bench over 100 mismatch samples at typ, written to doc/offset_samples.rst."""

import csv
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/venquad.toml"
BENCH = "benches/dc.sp"
SAMPLES = 100
OUT = "build/dc_samples"
RECORD = ROOT / "doc" / "offset_samples.rst"

OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error:|Error\b|Fatal\b)|Timestep too small|simulation\(s\) aborted", re.I | re.M)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def read_sample(folder):
    """The offset in mV that one sample printed, or None, and the first error in its log."""
    log = folder / "run.log"
    if not log.exists():
        return None, "no run.log: the sample never ran"
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    found = OFFSET.findall(text)
    try:
        offset = float(found[-1])
    except (IndexError, ValueError):
        offset = None
    if errors:
        return None, errors[0][:160]
    if offset is None or not numpy.isfinite(offset):
        return None, "no offset_mv printed"
    return offset, ""


def blocks(output):
    """Which blocks ran extracted and which on their schematics, from the config and signoff's summary line."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    match = re.search(r"Schematic of (.*?); runs in", output)
    schematic = [name.strip() for name in match[1].split(",")] if match else []
    extracted = [name for name in drawn if name not in schematic]
    if not extracted:
        return "every block on its schematic"
    return f"{', '.join(extracted)} extracted from its layout and the other blocks on their schematics"


def signoff_sigma():
    """The offset row's sigma as signoff wrote it to values.csv, or None."""
    table = ROOT / OUT / "spec" / "values.csv"
    if not table.exists():
        return None
    for row in csv.DictReader(table.open()):
        if row["row"] == "offset":
            return float(row["value"])
    return None


def conditions():
    """The corner as signoff's deck header gives it, such as "tt, 3.3 V, 27 C"."""
    deck = ROOT / OUT / "spec" / "dc" / "typ_sample_1" / "run.sp"
    first = deck.read_text().split("\n", 1)[0] if deck.exists() else ""
    return first.removeprefix("* run at ").strip() or "conditions unknown"


def write_record(offsets, failures, minutes, output, command):
    values = numpy.array(list(offsets.values()))
    head = git("rev-parse", "--short", "HEAD")
    bench_commit = git("log", "-1", "--format=%h", "--", BENCH)
    changed = bool(git("status", "--porcelain", "--", BENCH))
    bench_text = f"``{BENCH}`` of commit {bench_commit}" + ", with uncommitted changes," * changed
    if head != bench_commit:
        bench_text += f" in a tree at commit {head}"
    row = signoff_sigma()

    title = f"Offset over {SAMPLES} mismatch samples"
    lines = [
        title,
        "=" * len(title),
        "",
        "The untrimmed output offset of Venquad is read by the dc bench after its supply ramp,",
        "as the mean of vout minus vref from 1.0 to 1.2 ms. CI judges the offset row on 40",
        f"mismatch samples at typ. This record extends the same bench to {SAMPLES} samples, so a",
        "sample that fails to converge or an offset that drifts with the larger set shows up",
        "outside CI. It is written by ``benches/dc_samples.py``, and a new run replaces it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        "   * - Samples with an offset",
        f"     - {len(offsets)} of {SAMPLES}",
    ]
    if len(values) > 1:
        lines += [
            "   * - Offset sigma",
            f"     - {numpy.std(values, ddof=1):.3f} mV",
            "   * - Offset mean",
            f"     - {numpy.mean(values):.3f} mV",
            "   * - Smallest and largest offset",
            f"     - {values.min():.3f} and {values.max():.3f} mV",
        ]
    if row is not None:
        lines += ["   * - Offset sigma in signoff's own row", f"     - {row:.3f} mV"]
    lines += ["", "Failed samples", "--------------", ""]
    if failures:
        lines += [f"{len(failures)} of the samples gave no offset." if len(failures) > 1 else "One sample gave no offset.", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Sample", "     - Error"]
        for sample, error in sorted(failures.items()):
            lines += [f"   * - {sample}", f"     - ``{error}``"]
    else:
        lines += ["Every sample ran to the end of its transient and printed an offset."]
    lines += [
        "",
        "Run",
        "---",
        "",
        f"The figures come from ``{' '.join(command)}``",
        f"at typ ({conditions()}), with {blocks(output)}.",
        f"The bench is {bench_text}. Sample N is drawn with ``.option seed=N``, as in CI,",
        f"and the run took {minutes:.0f} minutes on three cores.",
        "",
    ]
    RECORD.write_text("\n".join(lines))


def main():
    command = ["signoff", "sim", CONFIG, "dc", "--corner", "typ", "--samples", str(SAMPLES), "-j", "3", "--out", OUT]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    output = run.stdout + run.stderr
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "signoff.log").write_text(" ".join(command) + "\n" + output)

    offsets, failures = {}, {}
    for sample in range(1, SAMPLES + 1):
        offset, error = read_sample(ROOT / OUT / "spec" / "dc" / f"typ_sample_{sample}")
        if offset is None:
            failures[sample] = error
        else:
            offsets[sample] = offset
    write_record(offsets, failures, minutes, output, command)

    print(f"{len(offsets)} of {SAMPLES} samples gave an offset, signoff exit {run.returncode}; "
          f"record in {RECORD.relative_to(ROOT)}")
    for sample, error in sorted(failures.items()):
        print(f"sample {sample}: {error}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
