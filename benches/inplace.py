#!/usr/bin/env python3
"""Integrators of the ladder measured in place, and a ladder model built from them that must predict the AC edge.

We put 0 V probes in series with every OTA output and every scaler input of a copy of cells/filter.spice and run
the filter's AC at code 16. Each OTA's transconductance is its differential output current over the voltage of
the node that feeds it. Each node's admittance is the sum of the OTA currents into it over its voltage, so it
holds the scaler, the CMFB, the wires, the OTA inputs and outputs and the comparator without a probe on each.
"""

import cmath
import math

import numpy as np

import filterbench as fb
import response

CODE = 16
NODES = {"a": ("ap", "an"), "b": ("bp", "bn"), "c": ("outp", "outn")}
SCALERS = {"xsca": "a", "xscb": "b", "xscc": "c"}
# OTA: the node its output drives, and the node (or the filter input) that feeds it
OTAS = {"xgin1": ("a", "in"), "xgin2": ("a", "in"), "xgaa": ("a", "a"), "xgba": ("a", "b"),
        "xgab": ("b", "a"), "xgcb": ("b", "c"), "xgbc": ("c", "b"), "xgcc": ("c", "c")}
# integrators: the OTA that feeds each node from another node
INTEGRATORS = {"a": "xgba", "b": "xgab", "c": "xgbc"}
CHEBYSHEV_DESIGN = {"a": 338.7e-12, "b": 232.7e-12, "c": 338.7e-12}


def probed_filter(text):
    """Copy of filter.spice with a 0 V source between each OTA output or scaler input pin and its node."""
    probes, lines = [], []
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        pins = {"ota": (2, 3), "scaler": (0, 1)}.get(
            "ota" if name in OTAS else "scaler" if name in SCALERS else "", ())
        for index in pins:
            node = words[1 + index]
            probe = f"{name}_{node}"
            words[1 + index] = probe
            lines.append(f"v{probe} {probe} {node} 0")
            probes.append((name, node, f"v.xdut.xfilter.v{probe}#branch"))
        lines.append(" ".join(words) if pins else line)
    found = {name for name, _, _ in probes}
    missing = (set(OTAS) | set(SCALERS)) - found
    if missing:
        raise fb.BenchError(f"filter.spice has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", probes


def run_probed():
    here = fb.folder()
    text, probes = probed_filter((fb.ROOT / "cells" / "filter.spice").read_text())
    (here / "filter_probed.spice").write_text(text)
    deck = fb.ac_deck(f"* inplace: probed AC at code {CODE}", CODE, "dec 100 10 100k")
    deck = deck.replace(str(fb.ROOT / "cells" / "filter.spice"), str(here / "filter_probed.spice"))
    vectors = ["v(inp)", "v(inn)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.xfilter.bp)", "v(xdut.xfilter.bn)",
               "v(outp)", "v(outn)"]
    vectors += [branch for _, _, branch in probes]
    deck = deck.replace("wrdata gain.txt gain", "wrdata gain.txt gain\nwrdata probes.txt " + " ".join(vectors))
    log = fb.run("probed", deck)
    if fb.FALLBACK.search(log):
        raise fb.BenchError("probed: the operating point fell back on ngspice's transient one")
    rows = np.loadtxt(here / "probes.txt")
    # one frequency column (wr_singlescale), then real and imaginary parts of each vector
    if rows.ndim != 2 or rows.shape[1] != 1 + 2 * len(vectors):
        raise fb.BenchError(f"probes.txt has {rows.shape} values, expected {1 + 2 * len(vectors)} columns")
    frequency = rows[:, 0]
    value = {name: rows[:, 2 * k + 1] + 1j * rows[:, 2 * k + 2] for k, name in enumerate(vectors)}
    voltage = {"in": value["v(inp)"] - value["v(inn)"],
               "a": value["v(xdut.ap)"] - value["v(xdut.an)"],
               "b": value["v(xdut.xfilter.bp)"] - value["v(xdut.xfilter.bn)"],
               "c": value["v(outp)"] - value["v(outn)"]}
    current = {(name, node): value[branch] for name, node, branch in probes}
    return frequency, voltage, current


def differential(current, name, node):
    """Current out of an instance into the differential node, positive side minus negative side, halved."""
    plus, minus = NODES[node]
    return (current[(name, plus)] - current[(name, minus)]) / 2


def ota_node(name):
    """The node an OTA drives; xgaa and xgcc drive theirs crossed, which the sign of G carries."""
    return OTAS[name][0]


def ladder_response(frequency, gains, admittances):
    """V_c / V_in of the three-node ladder: Y_k V_k equals the sum of G_i V_source(i) into node k."""
    out = []
    index = {"a": 0, "b": 1, "c": 2}
    for k in range(len(frequency)):
        matrix = np.zeros((3, 3), complex)
        drive = np.zeros(3, complex)
        for node, row in index.items():
            matrix[row, row] += admittances[node][k]
        for name, (node, source) in OTAS.items():
            if source == "in":
                drive[index[node]] += gains[name][k]
            else:
                matrix[index[node], index[source]] -= gains[name][k]
        out.append(np.linalg.solve(matrix, drive)[2])
    return np.array(out)


def edge(frequency, gain):
    """Band edge read as every bench reads it (tools/response.py)."""
    rows = [(f, g.real, g.imag) for f, g in zip(frequency, gain)]
    try:
        return response.figures(rows)["band_edge_hz"]
    except response.BadInput as error:
        raise fb.BenchError(f"ladder: {error}") from None


def at(frequency, series, hertz):
    return complex(np.interp(math.log(hertz), np.log(frequency), series.real),
                   np.interp(math.log(hertz), np.log(frequency), series.imag))


def main():
    frequency, voltage, current = run_probed()
    gains = {name: differential(current, name, ota_node(name)) / voltage[OTAS[name][1]] for name in OTAS}
    admittances = {node: sum(differential(current, name, node) for name in OTAS if ota_node(name) == node)
                   / voltage[node] for node in NODES}
    scalers = {SCALERS[name]: -(current[(name, NODES[SCALERS[name]][0])] - current[(name, NODES[SCALERS[name]][1])])
               / 2 / voltage[SCALERS[name]] for name in SCALERS}

    measured = voltage["c"] / voltage["in"]
    fine = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 4000)

    def resample(series):
        return np.interp(np.log(fine), np.log(frequency), series.real) + \
            1j * np.interp(np.log(fine), np.log(frequency), series.imag)

    # parts at 3 kHz: |G| with a phase that grows as f, C with a loss conductance that grows as f^2
    parts_gain, parts_admittance, capacitances = {}, {}, {}
    for name, series in gains.items():
        value = at(frequency, series, 3000.0)
        sign = 1 if value.real > 0 else -1
        excess = cmath.phase(value * sign)
        parts_gain[name] = sign * abs(value) * np.exp(1j * excess * fine / 3000.0)
        print(f"{name[1:]}_g_us = {1e6 * abs(value):.6g}")
        print(f"{name[1:]}_phase_3k_deg = {math.degrees(excess):.6g}")
    for node, series in admittances.items():
        value = at(frequency, series, 3000.0)
        capacitance = value.imag / (2 * math.pi * 3000.0)
        capacitances[node] = capacitance
        parts_admittance[node] = 2j * math.pi * fine * capacitance + value.real * (fine / 3000.0) ** 2
        print(f"node_{node}_c_pf = {1e12 * capacitance:.6g}")
        print(f"node_{node}_c_error_pct = {100 * (capacitance / CHEBYSHEV_DESIGN[node] - 1):.6g}")
        print(f"node_{node}_phase_3k_deg = {math.degrees(cmath.phase(value)) - 90:.6g}")
    for node, series in scalers.items():
        value = at(frequency, series, 3000.0)
        print(f"scaler_{node}_phase_3k_deg = {math.degrees(cmath.phase(value)) - 90:.6g}")

    worst = 0.0
    for node, name in INTEGRATORS.items():
        gain = at(frequency, gains[name], 3000.0)
        excess = math.degrees(cmath.phase(gain if gain.real > 0 else -gain)
                              - cmath.phase(at(frequency, admittances[node], 3000.0))) + 90
        print(f"integrator_{node}_phase_3k_deg = {excess:.6g}")
        worst = max(worst, abs(excess))
    print(f"integrator_phase_worst_deg = {worst:.6g}")

    ac_edge = edge(frequency, measured)
    exact_edge = edge(fine, ladder_response(fine, {k: resample(v) for k, v in gains.items()},
                                     {k: resample(v) for k, v in admittances.items()}))
    parts_edge = edge(fine, ladder_response(fine, parts_gain, parts_admittance))
    flat_gain = {name: np.sign(series[0].real) * np.abs(series) for name, series in parts_gain.items()}
    lossless = {node: 2j * math.pi * fine * capacitance for node, capacitance in capacitances.items()}
    ideal_edge = edge(fine, ladder_response(fine, flat_gain, lossless))
    print(f"ac_band_edge_hz = {ac_edge:.6g}")
    print(f"probed_ladder_edge_hz = {exact_edge:.6g}")
    print(f"parts_ladder_edge_hz = {parts_edge:.6g}")
    print(f"parts_model_error_pct = {100 * abs(parts_edge / ac_edge - 1):.6g}")
    print(f"phaseless_ladder_edge_hz = {ideal_edge:.6g}")
    print(f"phase_lift_pct = {100 * (parts_edge / ideal_edge - 1):.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("inplace", main)
