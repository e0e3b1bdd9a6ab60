#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one sign-off run of signoff/nano_scaler.toml."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange"}


class MissingInput(Exception):
    pass


def need(path):
    if not path.is_file():
        raise MissingInput(f"{path} is missing: run `signoff run signoff/nano_scaler.toml` first")
    return path


def tables_of(config, key):
    """Every [[key]] table of the configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += tables_of(ROOT / name, key)
    return found + data.get(key, [])


def values_of(run):
    """row -> list of (where, value, unit, netlist) from the run's spec/values.csv."""
    found = {}
    with open(need(run / "spec" / "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            found.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "reported"


def worst(row, measured):
    """The measured value nearest its limit (or the largest, for a row with no limit)."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(measured, key=lambda item: abs(item[1] - middle))
    if "min" in row:
        return min(measured, key=lambda item: item[1])
    return max(measured, key=lambda item: item[1])


def status(row, value):
    if row.get("stretch"):
        return "reported (stretch)" if "max" not in row and "min" not in row else (
            "met (stretch)" if meets(row, value) else "missed (stretch)")
    return "met" if meets(row, value) else "missed"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def electrical_table(rows, values):
    lines = ["| Parameter | Limit | Unit | Typical (tt) | Worst | Status | From |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], [])
        unit = row.get("unit", "")
        if not measured:
            lines.append(f"| {row['about']} | {limit_text(row)} | {unit} | | | no figure at every corner "
                         f"(signoff/pending) | |")
            continue
        typical = next((f"{value:.4g}" for where, value, _, _ in measured if where == "tt"), "")
        where, value, _, netlist = worst(row, measured)
        lines.append(f"| {row['about']} | {limit_text(row)} | {unit} | {typical} | {value:.4g} ({where}) | "
                     f"{status(row, value)} | {netlist} |")
    return "\n".join(lines)


def read_numbers(path):
    rows = np.loadtxt(need(path), ndmin=2)
    if rows.size == 0:
        raise MissingInput(f"{path} is empty")
    return rows


def plot_ac(run, folder, plt):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_numbers(run / "spec" / "calibrated" / corner / "ac_code_gain.txt")
        gain = 20 * np.log10(np.hypot(rows[:, 1], rows[:, 2]))
        axis.semilogx(rows[:, 0], gain, color=COLOURS[corner], label=corner)
    axis.axvline(3000, color="grey", linewidth=0.5)
    axis.set_xlim(100, 100e3)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("AC response at the calibrated code (schematic)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return save(figure, folder / "ac_response.png", plt)


def plot_calibration(run, folder, plt):
    deck = need(run / "spec" / "calibrated" / "tt" / "calibration.sp").read_text()
    saved = re.search(r"^\.save (.*)$", deck, re.M).group(1).split()
    column = {name[2:-1].split(".")[-1].removesuffix("_l"): k + 1 for k, name in enumerate(saved)}
    rows = read_numbers(run / "spec" / "calibrated" / "tt" / "calibration.txt")
    time_ms = rows[:, 0] * 1e3
    node_a = 1e3 * (rows[:, column["ap"]] - rows[:, column["an"]])
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(time_ms, node_a, color="black", linewidth=0.6)
    supply = max(rows[:, column["done"]].max(), 1e-3)
    strobe = rows[:, column["strobe"]] > supply / 2
    for k in np.nonzero(strobe[1:] & ~strobe[:-1])[0]:
        code = sum(int(rows[k, column[f"code{bit}"]] > supply / 2) << bit for bit in range(5))
        axis.annotate(str(code), (time_ms[k], node_a[k]), fontsize=7, textcoords="offset points", xytext=(0, 4),
                      ha="center")
    for level in (400, -400):
        axis.axhline(level, color="grey", linewidth=0.5)
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Node a, differential (mV)")
    axis.set_title("Node a during calibration at tt, with each trial's code (schematic)")
    axis.grid(True, linewidth=0.3)
    return save(figure, folder / "calibration.png", plt)


def plot_scaler(run, folder, plt):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        rows = read_numbers(run / "spec" / "scaler_ac" / corner / "z_rest.txt")
        impedance = rows[:, 1] + 1j * rows[:, 2]
        frequency = rows[:, 0]
        ceq = 1 / (2 * math.pi * frequency * np.abs(impedance))
        top.semilogx(frequency, 1e12 * ceq, color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, np.degrees(np.angle(impedance)), color=COLOURS[corner])
    top.set_ylabel("Ceq (pF)")
    top.set_ylim(0, 600)
    bottom.set_ylabel("Phase of Z (deg)")
    bottom.set_ylim(-95, -85)
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_xlim(10, 100e3)
    top.set_title("scaler_c1 at rest on the bias cell (schematic)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=8)
    return save(figure, folder / "scaler.png", plt)


def plot_offset(run, folder, plt):
    offsets = []
    for log in sorted((run / "spec" / "mismatch").glob("ss_hot_sample_*/command.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        found = re.search(r"^output_offset_mv = (\S+)$", log.read_text(), re.M)
        if found:
            offsets.append(float(found.group(1)))
    if not offsets:
        raise MissingInput(f"no output_offset_mv in {run / 'spec' / 'mismatch'}")
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.bar(range(1, len(offsets) + 1), offsets, color="grey")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("Sample (ss_hot)")
    axis.set_ylabel("Output offset (mV)")
    axis.set_title(f"Differential output offset, {len(offsets)} samples, sigma {np.std(offsets, ddof=1):.1f} mV (schematic)")
    axis.grid(True, axis="y", linewidth=0.3)
    return save(figure, folder / "offset.png", plt)


def save(figure, path, plt):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "nano_scaler",
                        help="the sign-off run's folder")
    parser.add_argument("--name", help="how the datasheet names the run, for example 'CI run on commit abc1234' "
                                           "(default: the run_name.txt that .ci/run writes beside the run)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    config = ROOT / "signoff" / "nano_scaler.toml"
    try:
        name = args.name or need(args.run.parent / "run_name.txt").read_text().strip()
        values = values_of(args.run)
        folder = args.out.parent / "datasheet"
        folder.mkdir(parents=True, exist_ok=True)
        plots = [plot_ac(args.run, folder, plt), plot_calibration(args.run, folder, plt),
                 plot_scaler(args.run, folder, plt), plot_offset(args.run, folder, plt)]
    except MissingInput as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    template = (ROOT / "doc" / "datasheet.md.in").read_text()
    text = template.format(
        run=name,
        corners=corner_table(tables_of(config, "corner")),
        electrical=electrical_table(tables_of(config, "spec"), values),
        ac_plot=plots[0].relative_to(args.out.parent), calibration_plot=plots[1].relative_to(args.out.parent),
        scaler_plot=plots[2].relative_to(args.out.parent), offset_plot=plots[3].relative_to(args.out.parent))
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out} and {len(plots)} plots in {folder}")
    return 0


def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
