#!/usr/bin/env python3
"""Saturation margin of every scaler_c1 device at rest on the bias cell, at codes 0, 16 and 31."""

import re
from pathlib import Path

import filterbench as fb

CODES = (0, 16, 31)
RESET_GATES = {"rst", "rstb"}

BENCH = """\
* bias through the bias cell, inputs at vcm through a buffer as in scaler_ac
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcode0 d0 0 0
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
xbias d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vddb 0 bias
ecm cm 0 vcm 0 1
vinp inp cm 0
vinn inn cm 0
xcpp inp 0 cparasitic c=0.5p
xcpn inn 0 cparasitic c=0.5p
vrst rst 0 0
rrstb vddb rstb 10k
xdut inp inn rst rstb vbn vbp vcas vdd 0 scaler_c1
"""


def subcircuit_lines(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not inside:
            inside = bool(re.match(rf"\.subckt\s+{name}\s", line, flags=re.I))
            continue
        if re.match(r"\.ends\b", line, flags=re.I):
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    raise fb.BenchError(f"no complete subcircuit {name} in the netlist")


def devices(text, name="scaler_c1"):
    """(instance, model, drain, gate, source) of every MOS that carries current, reset gate left out.
    A device with drain and source on one net is a dummy, as layout extraction gives them."""
    found = []
    for line in subcircuit_lines(text, name):
        fields = line.split()
        model = next((field for field in fields[1:] if re.fullmatch(r"sg13_lv_[np]mos", field, flags=re.I)), None)
        if model is None:
            continue
        drain, gate, source = fields[1:4]
        if gate in RESET_GATES or drain == source:
            continue
        found.append((fields[0].lower(), model.lower(), drain, gate, source))
    if not found:
        raise fb.BenchError(f"no MOS device in {name}")
    return found


def deck(mos):
    lines = [fb.head("* scaler_op: saturation margin of every scaler_c1 device"), BENCH, ".control"]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(5)]
        lines += [f"alter @vcode{bit}[dc] = {fb.vdd() if on else 0}" for bit, on in enumerate(bits)]
        lines += ["op", f'echo "code {code}"']
        # PSP's V_DS - V_DSsat (vdss), for NMOS and PMOS alike; in weak inversion it is a few kT/q
        for index, (instance, model, *_nets) in enumerate(mos):
            device = f"@n.xdut.{instance}.n{model}"
            lines += [f"let margin{index} = {device}[vds] - {device}[vdss]", f'echo "margin {index} $&margin{index}"']
        lines += ["let common = (i(vinp) + i(vinn)) / 2", 'echo "common $&common"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    netlist = Path(fb.environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    mos = devices(netlist)
    log = fb.run("scaler_op", deck(mos), minutes=10)
    if fb.FALLBACK.search(log):
        raise fb.BenchError(f"an operating point fell back on the transient one; see {fb.folder() / 'scaler_op.log'}")

    code = None
    margins = {}
    common = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["code"] and len(fields) == 2:
            code = int(fields[1])
            margins[code] = {}
        elif fields[:1] == ["margin"] and len(fields) == 3 and code is not None:
            margins[code][int(fields[1])] = float(fields[2])
        elif fields[:1] == ["common"] and len(fields) == 2 and code is not None:
            common[code] = float(fields[1])

    for code in CODES:
        if len(margins.get(code, {})) != len(mos) or code not in common:
            raise fb.BenchError(f"code {code}: the log holds {len(margins.get(code, {}))} of {len(mos)} margins; "
                                f"see {fb.folder() / 'scaler_op.log'}")
        worst = min(margins[code], key=margins[code].get)
        instance, model, drain, gate, source = mos[worst]
        print(f"sat_margin_mv_c{code} = {1000 * margins[code][worst]:.6g}")
        print(f"cm_current_na_c{code} = {1e9 * common[code]:.6g}")
        print(f"worst device at code {code}: {instance} ({model}, d {drain}, g {gate}, s {source})")
    print(f"devices = {len(mos)}")
    return 0


if __name__ == "__main__":
    fb.guard("scaler_op", main)
