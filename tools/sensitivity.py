#!/usr/bin/env python3
"""Gate-source sensitivity of a cell's differential DC error current, weighted by each device's Pelgrom sigma."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/sensitivity.toml"
CORNERS = ("tt", "ss_hot")
STEP_MV = 1.0

# sigma(Vt) = A / sqrt(W L), W and L in um, W of all fingers together
PELGROM_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

# cell: its bench, the bench's instance of it, and the differential error current there
SETTINGS = {
    "ota": ("benches/ota_gm.sp", "xota", "i(vop) - i(von)"),
    "scaler_c1": ("benches/scaler_ac.sp", "xdut", "i(vinp) - i(vinn)"),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SenseError(Exception):
    pass


def microns(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e6
    return float(text) * 1e6


def cards(text):
    """Lines of a SPICE file with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def sense_copy(cell, path=None):
    """The cell as <cell>_sense, with a 0 V source in series with every MOS gate. Returns the text and the
    devices as (name, model, W, L) in um."""
    text = Path(path or ROOT / "cells" / f"{cell}.spice").read_text()
    lines, devices, inside = [], [], False
    for card in cards(text):
        words = card.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            lines.append(" ".join([".subckt", f"{cell}_sense", *words[2:]]))
            continue
        if words[:1] == [".ends"] and inside:
            inside = False
            lines.append(f".ends {cell}_sense")
            continue
        if inside and len(words) > 5 and words[0][0].lower() == "x" and words[5] in PELGROM_MV_UM:
            name, gate = words[0], words[2]
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise SenseError(f"{cell}: {name} has no w or l")
            devices.append((name, words[5], microns(parameters["w"]), microns(parameters["l"])))
            words[2] = f"{gate}__{name}"
            lines += [" ".join(words), f"vsense_{name} {gate}__{name} {gate} 0"]
            continue
        lines.append(card)
    if not devices:
        raise SenseError(f"{cell}: no sg13_lv device found in cells/{cell}.spice")
    return "\n".join(lines) + "\n", devices


def setting(cell):
    """The bench's circuit up to its control block, with the cell's instance on the sense copy."""
    bench, instance, _ = SETTINGS[cell]
    text = (ROOT / bench).read_text().split(".control")[0]
    found = False
    lines = []
    for card in cards(text):
        words = card.split()
        if words and words[0] == instance and words[-1] == cell:
            words[-1] = f"{cell}_sense"
            found = True
            card = " ".join(words)
        lines.append(card)
    if not found:
        raise SenseError(f"{bench} holds no instance {instance} of {cell}")
    return "\n".join(lines[1:])


def deck(cell, devices, copy_path):
    _, instance, error = SETTINGS[cell]
    lines = [
        f"* sensitivity of {cell}'s differential DC error current to each gate",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{copy_path}"',
        setting(cell),
        ".control",
        "op",
        f"let error = {error}",
        'echo "base = $&error"',
    ]
    for name, _, _, _ in devices:
        source = f"v.{instance}.vsense_{name}"
        lines += [f"alter {source} = {STEP_MV / 1000:g}", "op", f"let error = {error}",
                  f'echo "step {name} = $&error"', f"alter {source} = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench(cell):
    """Run inside signoff sim: prints the total and writes sensitivity.tsv in $SIGNOFF_DIR."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    copy, devices = sense_copy(cell)
    copy_path = folder / f"{cell}_sense.spice"
    copy_path.write_text(copy)
    path = folder / "sensitivity.sp"
    path.write_text(deck(cell, devices, copy_path))
    # ngspice's notes go to stderr while the figures go to stdout, and one pipe for both split a figure's line
    log_path = folder / "sensitivity.log"
    notes_path = folder / "sensitivity.notes"
    with open(log_path, "w") as handle, open(notes_path, "w") as notes:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=notes, timeout=1200)
    log = log_path.read_text(errors="replace")
    everything = log + notes_path.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|Transient op|source stepping failed", everything,
                                         re.M | re.I):
        raise SenseError(f"ngspice failed or fell back to a transient operating point; see {log_path}")
    base = re.search(r"^base = (\S+)$", log, re.M)
    steps = dict(re.findall(r"^step (\S+) = (\S+)$", log, re.M))
    if not base or len(steps) != len(devices):
        raise SenseError(f"{len(steps)} of {len(devices)} steps and {'a' if base else 'no'} base value in {log_path}")

    rows, total = [], 0.0
    for name, model, width, length in devices:
        slope = (float(steps[name]) - float(base[1])) / STEP_MV * 1e9
        sigma = PELGROM_MV_UM[model] / math.sqrt(width * length)
        share = abs(slope) * sigma
        total += share * share
        rows.append((name, model, width, length, slope, sigma, share))
    with open(folder / "sensitivity.tsv", "w") as handle:
        handle.write("device\tmodel\tw_um\tl_um\tna_per_mv\tsigma_mv\tsigma_na\n")
        for row in rows:
            handle.write("\t".join(f"{value:.6g}" if isinstance(value, float) else value for value in row) + "\n")
    print(f"devices = {len(devices)}")
    print(f"error_na = {float(base[1]) * 1e9:.6g}")
    print(f"sigma_total_na = {math.sqrt(total):.6g}")
    return 0


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "an unknown commit"
    return name + (" with changes to cells or benches not yet committed" if dirty.stdout.strip() else "")


def report(out, doc):
    """Run both cells at both corners through signoff sim and write the page."""
    sections = []
    for cell, (bench_path, instance, error) in SETTINGS.items():
        for corner in CORNERS:
            folder = out / f"{cell}_{corner}"
            subprocess.run(["rm", "-rf", str(folder)], check=True)
            print(f"sensitivity of {cell} at {corner}", flush=True)
            done = subprocess.run(["signoff", "sim", CONFIG, f"sensitivity_{cell}", "--corner", corner,
                                   "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
            table = folder / "spec" / f"sensitivity_{cell}" / corner / "sensitivity.tsv"
            heading = f"### {cell} at {corner}"
            if done.returncode != 0 or not table.exists():
                sections.append(f"{heading}\n\nThe run failed, so there is no table: "
                                f"{(done.stdout + done.stderr).strip().splitlines()[:1]}\n")
                continue
            rows = [line.split("\t") for line in table.read_text().splitlines()[1:]]
            rows.sort(key=lambda row: -float(row[6]))
            total = math.sqrt(sum(float(row[6]) ** 2 for row in rows))
            lines = [heading, "",
                     f"Sigma of the error current: {total:.3g} nA, from `signoff sim {CONFIG} sensitivity_{cell} "
                     f"--corner {corner}` in the setting of {bench_path} (instance {instance}, error current {error}).",
                     "",
                     "| Device | Model | W (um) | L (um) | nA per mV | sigma(Vt) (mV) | sigma of the error (nA) |",
                     "|---|---|---|---|---|---|---|"]
            lines += [f"| {row[0]} | {row[1]} | {float(row[2]):.3g} | {float(row[3]):.3g} | {float(row[4]):.3g} | "
                      f"{float(row[5]):.3g} | {float(row[6]):.3g} |" for row in rows]
            lines += [f"| root sum of squares | | | | | | {total:.3g} |", ""]
            sections.append("\n".join(lines))

    doc.write_text(f"""# Sensitivity of the DC error currents

This page is generated by `make sensitivity` (tools/sensitivity.py) and is rewritten on every run, so it is
not edited by hand. All figures come from the schematic, on commit {commit()}.

The differential DC error current of a cell (the current that it pushes into a ladder node with its inputs at
rest) is what sets the filter's output offset. We read each device's share without Monte Carlo. A copy of the
cell gets a 0 V source in series with the gate of every MOS device. Each source is stepped by {STEP_MV:g} mV in
turn, the change of the error current is read from an operating point, and it is multiplied by that device's
Pelgrom sigma of the threshold voltage, 3.9 mV um / sqrt(W L) for sg13_lv_nmos and 2.2 mV um / sqrt(W L) for
sg13_lv_pmos, with W of all fingers together. The root sum of squares of the shares is the sigma of the error
current. Resistor and capacitor mismatch is not included.

The OTA is taken in the setting of the ota_gm bench at code 16 (error current i(vop) - i(von) into its
held outputs), and scaler_c1 in the setting of the scaler_ac bench (error current i(vinp) - i(vinn) into its
inputs held at vcm).

{chr(10).join(sections)}""")
    print(f"wrote {doc}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", help="a cell's name (run inside signoff sim), or 'report'")
    parser.add_argument("--out", default=str(ROOT / "build" / "sensitivity"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sensitivity.md"))
    args = parser.parse_args(argv)
    try:
        if args.what == "report":
            report(Path(args.out).resolve(), Path(args.doc))
            return 0
        if args.what not in SETTINGS:
            raise SenseError(f"no setting for {args.what}; known: {', '.join(SETTINGS)}")
        return bench(args.what)
    except (SenseError, KeyError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
