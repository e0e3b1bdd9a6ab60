#!/usr/bin/env python3
"""One bench at one corner through signoff sim, with progress, and a verdict that tells a missed row from a failed run."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

MET, MISSED, FAILED = 0, 1, 2
POLL_SECONDS = 5
REPORT_SECONDS = 30

PROGRESS = re.compile(r"^progress: simulated (\S+) of (\S+) us", re.M)
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$", re.M)


def newest_deck(folder):
    """The deck that ngspice is running now: the newest .sp beside its .log."""
    decks = [deck for deck in folder.glob("*.sp") if deck.with_suffix(".log").exists()]
    return max(decks, key=lambda deck: deck.with_suffix(".log").stat().st_mtime, default=None)


def progress(folder):
    """Words on what the bench is simulating now, or None before its first deck starts."""
    deck = newest_deck(folder)
    if deck is None:
        return None
    log = deck.with_suffix(".log").read_text(errors="replace")
    if "No. of Data Rows" in log:
        return f"{deck.stem}: finished"
    found = PROGRESS.findall(log)
    if found:
        now, stop = map(float, found[-1])
        return f"{deck.stem}: simulated {now / 1e3:.2f} of {stop / 1e3:.2f} ms ({100 * now / stop:.0f}%)"
    return f"{deck.stem}: running"


def verdict(output):
    """MET, MISSED or FAILED from signoff sim's output, with the lines that say why."""
    rows = ROW.findall(output)
    unmeasured = [f"{name}{rest}" for name, state, rest in rows if state == "not measured"]
    missed = [f"{name}{rest}" for name, state, rest in rows if state == "missed"]
    if unmeasured or not rows:
        return FAILED, unmeasured
    if missed:
        return MISSED, missed
    return MET, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/nano_scaler.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/run")
    parser.add_argument("--minutes", type=float, required=True, help="the run's expected length, to tell the user")
    parser.add_argument("--about", default="", help="what the bench does, in a few words")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    transcript = out.parent / f"{out.name}.txt"
    folder = out / "spec" / args.bench / args.corner
    print(f"{args.bench} at {args.corner}{': ' + args.about if args.about else ''}.")
    print(f"Expect about {args.minutes:g} minutes on one core. Runs and logs go to {folder}.", flush=True)

    start = time.monotonic()
    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner, "--out", str(out), "-j", "1"]
    with open(transcript, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        last_said, last_deck, last_time = None, None, 0.0
        while process.poll() is None:
            time.sleep(POLL_SECONDS)
            now = time.monotonic()
            said = progress(folder) if folder.is_dir() else None
            if said is None or said == last_said:
                continue
            deck = said.split(":")[0]
            if deck != last_deck or said.endswith("finished") or now - last_time >= REPORT_SECONDS:
                print(f"  {(now - start) / 60:5.1f} min  {said}", flush=True)
                last_said, last_deck, last_time = said, deck, now

    output = transcript.read_text(errors="replace")
    minutes = (time.monotonic() - start) / 60
    print(output, end="" if output.endswith("\n") else "\n")
    state, lines = verdict(output)
    if state == FAILED:
        logs = sorted(folder.glob("*.log")) if folder.is_dir() else []
        print(f"FAILED after {minutes:.1f} min: the run gave no figure for a row, so nothing was judged.")
        for line in lines:
            print(f"  failed  {line.strip()}")
        print(f"  signoff's output: {transcript}")
        for log in logs:
            print(f"  log: {log}")
        return FAILED
    if state == MISSED:
        print(f"MISSED after {minutes:.1f} min: the run finished, and these rows miss their limits:")
        for line in lines:
            print(f"  missed  {line.strip()}")
        return MISSED
    print(f"MET after {minutes:.1f} min: every row of {args.bench} at {args.corner} holds.")
    return MET


if __name__ == "__main__":
    sys.exit(main())
