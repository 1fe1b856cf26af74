"""Datasheet plots and characteristics table, from the runs of make datasheet and make signoff."""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.function_post import STEP_AT  # noqa: E402
from measure.table import read_complex, read_real  # noqa: E402
from model.venquad import Blocks, Filter, read_filter  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
DATASHEET = ROOT / "build" / "datasheet"
SIGNOFF = ROOT / "build" / "signoff"
SIGNOFF_VALUES = SIGNOFF / "venquad" / "spec" / "values.csv"
SIGNOFF_CONFIGS = ("venquad", "section_hiq")
SIGNED_VERDICTS = ("PASS", "OPEN")
DOC = ROOT / "doc"
SIZE = (6.0, 3.4)

# rows of the table: name, parameter, condition, source, run
ROWS = [
    ("edge", "Passband edge (-0.5 dB)", "code chosen at 27 C, 3.3 V; 3.0 to 3.6 V, -40 to 105 C"),
    ("ripple", "Passband ripple", "10 Hz to the edge"),
    ("ripple_mismatch", "Passband ripple, mismatch set", "40 samples at typ"),
    ("attenuation", "Attenuation at 60 kHz", "trimmed"),
    ("function", "DC gain", "1 V input step, from power-up"),
    ("offset", "Output offset sigma", "40 samples at typ, before trim"),
    ("supply_current", "Supply current", "typ, from a transient"),
    ("thd", "THD", "2 kHz, 1.5 Vpp output, slow corner"),
    ("noise", "Output noise", "10 Hz to 20 kHz, code 6, typ"),
    ("function_typ", "Settling to 1 mV", "1 V step, typ"),
    ("stability_lowq", "Phase margin, section A", "in its section"),
    ("stability_hiq", "Phase margin, section B", "in its section"),
    ("startup", "Bias error after start-up", "20 us after a 1 us or 1 ms supply ramp, and after en rises"),
    ("overload_recovery", "Overload recovery to 1 mV", "vin 1 ms at vss or vdd through 1 kohm, searched code"),
    ("brownout_recovery", "Brown-out recovery to 1 mV", "vdd 10 us at 0 V, en held, searched code"),
    ("psrr_band", "Supply rejection, 10 Hz to 20 kHz", "worst |vout - vref| / |vdd|, vref quiet, searched code"),
    ("psrr_high", "Supply rejection, 20 kHz to 2 MHz", "worst |vout - vref| / |vdd|, vref quiet, searched code"),
    ("shutdown_current", "Supply current, en low", "5 ms after a 10 us supply ramp"),
    ("wakeup", "Wake-up to 1 mV", "after en rises; vin at vref + 0.8, - 0.8 and + 0.33 V, searched code"),
    ("model", "Model against transistors, gain at 20 kHz", "same corner and code"),
    ("model_edge", "Model edge", "model's code; own supply and temperature, and the extremes"),
    ("model_ripple", "Model ripple", "model's code"),
    ("model_offset", "Model output offset sigma", "kit mismatch coefficients and gm"),
]


def run_folders(root, bench):
    """Run folders of a bench, keyed by corner name and supply/temperature, from each header."""
    folders = {}
    for folder in sorted((root / "spec" / bench).glob("*")):
        # a command bench keeps its header apart, a deck has it inline
        header = folder / "header.spice" if (folder / "header.spice").exists() else folder / "run.sp"
        if not header.exists():
            continue
        text = header.read_text()
        temp = float(re.search(r"^\.temp\s+(\S+)", text, re.M).group(1))
        vdd = float(re.search(r"vdd=([0-9.]+)", text).group(1))
        corner = folder.name.split("_")[0]
        folders[(corner, temp, vdd)] = folder
    if not folders:
        raise SystemExit(f"error: no runs of {bench} under {root}")
    return folders


def corner_runs(root, bench):
    """The run of each corner at its own supply and temperature."""
    own = {"typ": (27.0, 3.3), "slow": (-40.0, 3.0), "fast": (105.0, 3.6)}
    folders = run_folders(root, bench)
    found = {corner: folders.get((corner, *own[corner])) for corner in CORNERS}
    missing = [corner for corner, folder in found.items() if folder is None]
    if missing:
        raise SystemExit(f"error: {bench} has no run at {', '.join(missing)} under {root}")
    return found


def model_of(folder, label=None):
    record = json.loads((folder / "model_blocks.json").read_text())
    label = label or ("own" if "own" in record["blocks"] else "search")
    return Filter(read_filter(), Blocks.from_dict(record["blocks"][label]), record["code"]), record


def gain_db(path, name="vout"):
    freq, data = read_complex(path, [name])
    return freq, 20 * np.log10(np.abs(data[name]))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name}")


def plot_gain(runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    detail, zoom = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        freq, gain = gain_db(folder / "transistor_wide.txt")
        model, record = model_of(folder)
        label = f"{corner}, code {record['code']}"
        for target in (axis, zoom):
            target.semilogx(freq, gain, color=COLOURS[corner], label=f"{label}, transistors")
            target.semilogx(freq, 20 * np.log10(np.abs(model.response(freq))), "--", color=COLOURS[corner],
                            linewidth=0.8, label=f"{label}, model")
    axis.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", ylim=(-100, 5), title=f"Gain ({source})")
    zoom.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", xlim=(10, 30e3), ylim=(-2, 0.5),
             title=f"Passband detail ({source})")
    for target in (axis, zoom):
        target.grid(True, which="both", linewidth=0.3)
        target.legend(fontsize=6)
    save(figure, "gain.png")
    save(detail, "passband.png")


def plot_step(runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        time, data = read_real(folder / "step.txt", ["vin", "vout"])
        keep = (time > STEP_AT - 50e-6) & (time < STEP_AT + 400e-6)
        axis.plot(1e6 * (time[keep] - STEP_AT), data["vout"][keep], color=COLOURS[corner], label=corner)
    axis.set(xlabel="Time from the input step (us)", ylabel="vout - vref (V)", title=f"Step response ({source})")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "step.png")


def plot_psrr(runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        freq, data = read_real(folder / "psrr_curve.txt", ["rejection"])
        code = int(figure_lines(folder)["trim_code"][0])
        axis.semilogx(freq, data["rejection"], color=COLOURS[corner], label=f"{corner}, code {code}")
    for start, stop, limit in ((10, 20e3, -50), (20e3, 2e6, -40)):
        axis.plot([start, stop], [limit, limit], "k--", linewidth=0.8)
    axis.set(xlabel="Frequency (Hz)", ylabel="|vout - vref| / |vdd| (dB)", xlim=(10, 2e6), ylim=(-100, -30),
             title=f"Supply rejection ({source})")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "psrr.png")


def plot_noise(runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        freq, data = read_real(folder / "transistor_noise.txt", ["onoise"])
        model, record = model_of(folder)
        axis.loglog(freq, 1e9 * data["onoise"], color=COLOURS[corner], label=f"{corner}, transistors")
        axis.loglog(freq, 1e9 * model.noise_density(freq), "--", color=COLOURS[corner], linewidth=0.8,
                    label=f"{corner}, model")
    axis.set(xlabel="Frequency (Hz)", ylabel="Output noise (nV/rtHz)", title=f"Output noise density ({source})")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    save(figure, "noise_density.png")


def plot_trim(model_runs, response_runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = np.loadtxt(response_runs[corner] / "search_codes.txt", skiprows=1)
        axis.plot(rows[:, 0], rows[:, 1] / 1e3, "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, transistors")
        _, record = model_of(model_runs[corner])
        axis.plot(range(len(record["search_edges_hz"])), np.array(record["search_edges_hz"]) / 1e3, "x--",
                  color=COLOURS[corner], linewidth=0.8, markersize=4, label=f"{corner}, model")
    axis.axhline(20.06, color="grey", linewidth=0.5)
    axis.axhspan(19.2, 20.8, color="grey", alpha=0.1)
    axis.set(xlabel="Trim code", ylabel="Edge at 27 C, 3.3 V (kHz)", title=f"Edge against trim code ({source})")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    save(figure, "trim_edge.png")


def figure_lines(folder):
    lines = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            lines.setdefault(match.group(1), []).append(float(match.group(2)))
    return lines


def temperature_table(root):
    rows = []
    for (corner, temp, vdd), folder in sorted(run_folders(root, "model").items(), key=lambda item: item[0][1]):
        figures = figure_lines(folder)
        rows.append([f"{temp:g}", f"{int(figures['trim_code'][0])}", f"{figures['transistor_noise_uvrms'][0]:.1f}",
                     f"{figures['noise_uvrms'][0]:.1f}"])
    return rows


def limits():
    data = tomllib.loads((ROOT / "signoff" / "venquad.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "venquad.toml").read_text())
    found = {}
    for spec in data.get("spec", []) + own.get("spec", []):
        parts = []
        if "min" in spec:
            parts.append(f">= {spec['min']:g}")
        if "max" in spec:
            parts.append(f"<= {spec['max']:g}")
        found[spec["name"]] = (" and ".join(parts), spec.get("unit", ""))
    return found


def check_verdicts(folder, names=SIGNOFF_CONFIGS):
    """Each signoff run that the datasheet reads must have ended in SIGNOFF PASS or SIGNOFF OPEN."""
    for name in names:
        path = folder / name / "report.json"
        try:
            verdict = json.loads(path.read_text())["verdict"]
        except FileNotFoundError:
            raise SystemExit(f"error: {path} is missing: run make signoff first")
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SystemExit(f"error: {path} holds no verdict ({error})")
        if verdict not in SIGNED_VERDICTS:
            raise SystemExit(f"error: signoff run of {name} ended in SIGNOFF {verdict}, so the datasheet is not built")


def characteristics(values_path):
    if not values_path.exists():
        raise SystemExit(f"error: {values_path} is missing: run make signoff first")
    values = {}
    with values_path.open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    bounds = limits()
    table = []
    for name, parameter, condition in ROWS:
        entries = values.get(name)
        if not entries:
            raise SystemExit(f"error: {values_path} holds no row {name}")
        numbers = [float(entry["value"]) for entry in entries]
        typical = [float(entry["value"]) for entry in entries if entry["where"].split()[0].rstrip(",") == "typ"]
        limit, unit = bounds[name]
        if typical and min(typical) == max(typical):
            typical = typical[:1]
        if len(typical) == 1:
            typ = f"{typical[0]:.4g}"
        else:
            typ = f"{min(typical):.4g} to {max(typical):.4g}" if typical else ""
        source = {"model": "model and transistors"}.get(name, "model" if name.startswith("model") else "transistors")
        table.append([parameter, condition, f"{min(numbers):.4g}", typ, f"{max(numbers):.4g}", unit, limit, source])
    return table


def rst_table(header, rows):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
                     + body + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--datasheet", type=pathlib.Path, default=DATASHEET)
    parser.add_argument("--values", type=pathlib.Path, default=SIGNOFF_VALUES)
    parser.add_argument("--signoff", type=pathlib.Path, default=SIGNOFF)
    parser.add_argument("--verdicts", action="store_true", help="only check the signoff runs' verdicts")
    arguments = parser.parse_args()
    check_verdicts(arguments.signoff)
    if arguments.verdicts:
        return
    corners = arguments.datasheet / "corners"
    source = "transistors with section_hiq extracted; model dashed"
    model_runs = corner_runs(corners, "model")
    plot_gain(model_runs, "make datasheet")
    plot_noise(model_runs, "make datasheet")
    plot_step(corner_runs(corners, "function"), "make datasheet, code 6")
    plot_trim(model_runs, corner_runs(corners, "response"), "make datasheet")
    plot_psrr(corner_runs(corners, "psrr"), "make datasheet, limits dashed")
    text = ["..", "   generated by doc/figures.py from make signoff and make datasheet, do not edit", ""]
    text += [rst_table(["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source"],
                       characteristics(arguments.values)), ""]
    text += [".. _noise-temperature:", "",
             rst_table(["Temperature (C)", "Code", "Noise, transistors (uVrms)", "Noise, model (uVrms)"],
                       temperature_table(arguments.datasheet / "temperature")), ""]
    (DOC / "characteristics.rst").write_text("\n".join(text))
    print(f"wrote doc/characteristics.rst ({source})")


if __name__ == "__main__":
    main()
