"""Decks of the whole filter for the command benches, run through ngspice in the bench's own folder."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

COSIM = ROOT / "build" / "cosim" / "cal_sar_cosim.so"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Too (few|many) parameters", re.M)
# an operating point that ngspice reached only through its transient fallback is a state, not a result
FALLBACK = re.compile(r"Transient op|source stepping failed", re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def guard(name, main):
    """Run a bench's main, turning a BenchError into a message and a failing exit."""
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def folder():
    return Path(environment("SIGNOFF_DIR"))


def vdd():
    return float(environment("SIGNOFF_VDD"))


def head(title, filter_path=None):
    """Title, the corner's models and the cells that signoff hands over, then the two wiring files.
    KLU halves the time of the whole-filter runs; these decks hold no .noise, which KLU breaks.
    filter_path puts a copy of the ladder (with probes, say) in place of cells/filter.spice."""
    return "\n".join([
        title,
        f'.include "{environment("SIGNOFF_HEADER")}"',
        ".option klu",
        f'.include "{environment("SIGNOFF_NETLIST")}"',
        f'.include "{filter_path or ROOT / "cells" / "filter.spice"}"',
        f'.include "{ROOT / "cells" / "nano_scaler.spice"}"',
        "",
    ])


def run(name, deck, minutes=25, check=True):
    """Write and run one deck in the bench's folder, its log beside it. Returns the log; any ngspice error raises,
    unless check is off and the bench judges each analysis of the log itself."""
    here = folder()
    path = here / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    log_path = here / f"{name}.log"
    with open(log_path, "w") as log_file:
        try:
            # line-buffered, so that a deck's progress lines reach the log while it runs
            buffering = ["stdbuf", "-oL"] if shutil.which("stdbuf") else []
            done = subprocess.run([*buffering, "ngspice", "-b", path.name], cwd=here, stdout=log_file, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = log_path.read_text(errors="replace")
    found = ERROR.search(log)
    if check and (done.returncode != 0 or found):
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): "
                         f"{found.group(0) if found else 'no error line'}; see {log_path}")
    return log


def static_controls(code, cal=0, pol=0, rst=0, samp=0, strobe=0):
    """Logic inputs of nano_scaler held by sources through a gate-output impedance, for runs without the logic."""
    levels = {"cal": cal, "pol": pol, "rst_int": rst, "samp": samp, "strobe": strobe}
    levels |= {f"code{bit}": (code >> bit) & 1 for bit in range(5)}
    lines = ["* logic held static"]
    for net, level in levels.items():
        lines.append(f"v{net} {net}_src 0 {'{vdd}' if level else 0}")
        lines.append(f"r{net} {net}_src {net} 2k")
    return "\n".join(lines)


def instance():
    """nano_scaler with the bench's nets: input, output, references, logic, supply."""
    return ("xdut inp inn outp outn refp refn thp thn cal pol rst_int samp strobe "
            "code0 code1 code2 code3 code4 cmp vcm vdd 0 nano_scaler")


def supply(ramp_us=None):
    if ramp_us is None:
        return "vsupply vdd_src 0 {vdd}\nrsupply vdd_src vdd 0.5"
    return f"vsupply vdd_src 0 pwl(0 0 {ramp_us}u {{vdd}})\nrsupply vdd_src vdd 0.5"


def references():
    """Floating bench references: 100 mV and 400 mV, 10 kOhm a side. The IP ties their midpoints to vcm."""
    return "\n".join([
        "vref refp_src refn_src 0.1",
        "rrefp refp_src refp 10k",
        "rrefn refn_src refn 10k",
        "vth thp_src thn_src 0.4",
        "rthp thp_src thp 10k",
        "rthn thn_src thn 10k",
    ])


def differential_input(ac=False, sine_mv=0.0, frequency=1000.0, delay_ms=0.0):
    """Differential input riding on the IP's own vcm, 1 kOhm a side. sine_mv is the peak differential amplitude."""
    if ac:
        source = "dc 0 ac 1"
    elif sine_mv:
        source = f"sin(0 {sine_mv / 1000:.6g} {frequency:g} {delay_ms:g}m)"
    else:
        source = "0"
    return "\n".join([
        f"vsig sig 0 {source}",
        "binp inp_src 0 v = v(vcm) + 0.5 * v(sig)",
        "binn inn_src 0 v = v(vcm) - 0.5 * v(sig)",
        "rinp inp_src inp 1k",
        "rinn inn_src inn 1k",
    ])


def wrdata_rows(path):
    """Rows of numbers from a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words:
            rows.append([float(word) for word in words])
    if not rows:
        raise BenchError(f"{path} is empty")
    return rows


def ac_deck(title, code, sweep="dec 40 10 100k"):
    """AC of the filter at a static code, after calibration (cal low), gain into wrdata gain.txt."""
    return "\n".join([
        head(title),
        supply(),
        references(),
        differential_input(ac=True),
        static_controls(code),
        instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        ".control",
        "set wr_singlescale",
        f"ac {sweep}",
        "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "wrdata gain.txt gain",
        ".endc",
    ])


def ac_sweep(name, code, sweep):
    log = run(name, ac_deck(f"* {name}: AC at code {code}", code, sweep))
    if FALLBACK.search(log):
        raise BenchError(f"{name}: the operating point at code {code} fell back on ngspice's transient one")
    target = folder() / f"{name}_gain.txt"
    os.replace(folder() / "gain.txt", target)
    return target


def ac_figures(name, code):
    """Band figures of the filter at one static code. A second sweep of 61 points between the two coarse
    points that bracket the -0.5 dB crossing reads the band edge."""
    import response
    try:
        coarse = response.read_response(ac_sweep(name, code, "dec 40 10 100k"))
        low, high = response.bracket(coarse)
        fine = response.read_complex(ac_sweep(f"{name}_fine", code, f"lin 61 {low:.9g} {high:.9g}"))
        return response.figures(coarse, fine)
    except response.BadInput as error:
        raise BenchError(f"{name}: {error}") from None
