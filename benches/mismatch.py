#!/usr/bin/env python3
"""One mismatch sample of the whole filter on transistors: output offset, the node-a OTAs' offsets and the
scaler's DC error in place, the comparator's offset alone, the band edge against code, and the model's replay
of calibration on the sample's terms with the transistor band edge at the code it chose."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import filterbench as fb
import model
import model_params

CODES = (0, 8, 16, 24, 31)
OFFSET_CODE = 16
RAMP_US, SETTLE_MS, LAST_MS = 50.0, 2.0, 0.5
SETTLED_MV = 0.1
FAILED = re.compile(r"Transient op|source stepping failed|^\s*Error\b|aborted|Timestep too small", re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)

# probes on the outputs of the four OTAs on node a, and between node a and its scaler
PROBED = {"xgaa": ("gaa_p", "gaa_n"), "xgin1": ("gin1_p", "gin1_n"), "xgin2": ("gin2_p", "gin2_n"),
          "xgba": ("gba_p", "gba_n")}
SCALER_PROBED = {"xsca": ("sca_p", "sca_n")}
# each node-a OTA with its input nets in the ladder
NODE_A_OTAS = {"gin1": "gin", "gin2": "gin", "gaa": "gaa", "gba": "gba"}
RAIL_CODES = (0, 31)
CELL_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)


def probed_filter():
    """cells/filter.spice with a 0 V source in series with each output of the node-a OTAs, and with each pin of
    node a's scaler (current from the node into the pin)."""
    lines = []
    for line in (fb.ROOT / "cells" / "filter.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in PROBED:
            plus, minus = PROBED[words[0]]
            out_p, out_n = words[3], words[4]
            words[3], words[4] = plus, minus
            lines += [" ".join(words), f"v{plus} {plus} {out_p} 0", f"v{minus} {minus} {out_n} 0"]
        elif words and words[0] in SCALER_PROBED:
            plus, minus = SCALER_PROBED[words[0]]
            node_p, node_n = words[1], words[2]
            words[1], words[2] = plus, minus
            lines += [" ".join(words), f"v{plus} {node_p} {plus} 0", f"v{minus} {node_n} {minus} 0"]
        else:
            lines.append(line)
    path = fb.folder() / "filter_probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def set_code(code, supply):
    return [f"alter vcode{bit} = {supply if (code >> bit) & 1 else 0}" for bit in range(5)]


def netlist(filter_path, supply):
    return "\n".join([
        fb.head("* mismatch: one sample of nano-scaler", filter_path),
        "* held at vdd for the operating points, ramped from 0 V by alter for the power-up transient",
        f"vsupply vdd_src 0 pwl(0 {supply:g} {RAMP_US:g}u {supply:g} 1 {supply:g})",
        "rsupply vdd_src vdd 0.5",
        fb.references(),
        fb.differential_input(ac=True),
        fb.static_controls(OFFSET_CODE),
        fb.instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
    ])


def comparator_deck(overdrive_mv, vcm, supply):
    """The sample's comparator alone in one calibration trial: 20 us of samp with node a shorted at vcm, 100 us
    with node a at the 400 mV threshold plus the overdrive, then a 2 us strobe. Prints its decision."""
    level = 0.2 + overdrive_mv / 2e3
    return "\n".join([
        "* mismatch: the sample's comparator in one trial",
        f'.include "{fb.environment("SIGNOFF_HEADER")}"',
        f'.include "{fb.environment("SIGNOFF_NETLIST")}"',
        f"vdd vdd 0 {supply:g}",
        f"vstrobe strobe_src 0 pwl(0 0 120u 0 120.01u {supply:g} 122u {supply:g} 122.01u 0)",
        f"vsamp samp_src 0 pwl(0 {supply:g} 20u {supply:g} 20.01u 0)",
        "rstrobe strobe_src strobe_in 1k",
        "rsamp samp_src samp_in 1k",
        "xbufclk clk strobe_in vdd 0 sg13g2_buf_1",
        "xbufsamp samp samp_in vdd 0 sg13g2_buf_1",
        "xinvsamp sampb samp_in vdd 0 sg13g2_inv_1",
        f"vcm vcm 0 {vcm:.6g}",
        "vthp thp_src vcm 0.2",
        "vthn vcm thn_src 0.2",
        "rthp thp_src thp 10k",
        "rthn thn_src thn 10k",
        f"vap ap_src vcm pwl(0 0 20u 0 20.01u {level:.9g})",
        "ean an_src vcm ap_src vcm -1",
        "rap ap_src ap 10k",
        "ran an_src an 10k",
        "cnode ap an 338p",
        "xrstn ap samp an 0 sg13_lv_nmos w=10u l=0.13u",
        "xrstp ap sampb an vdd sg13_lv_pmos w=20u l=0.13u",
        "capg ap 0 300f",
        "cang an 0 300f",
        "xdut clk samp 0 ap an thp thn outp outn vdd 0 comparator",
        ".control",
        "tran 0.2u 122u",
        "meas tran decision find v(outp) at=121.5u",
        'echo "decision = $&decision"',
        ".endc",
    ])


def comparator_offset_mv(vcm, supply, steps=8, span_mv=32.0):
    """Input offset of the sample's comparator at the 400 mV threshold, by bisection on one-trial runs."""
    low, high = -span_mv, span_mv
    for step in range(steps):
        overdrive = (low + high) / 2
        # Within a fraction of a millivolt of the trip point the latch can stop ngspice's transient at the strobe
        # (Timestep too small), so such a run is made once more an eighth of the last step higher
        try:
            log = fb.run(f"comparator{step}", comparator_deck(overdrive, vcm, supply), minutes=5)
        except fb.BenchError:
            overdrive += span_mv / 2 ** (steps + 2)
            log = fb.run(f"comparator{step}_again", comparator_deck(overdrive, vcm, supply), minutes=5)
        found = values(log)
        if "decision" not in found:
            raise fb.BenchError(f"comparator{step}: no decision in the log")
        if found["decision"] > supply / 2:
            high = overdrive
        else:
            low = overdrive
    if high == span_mv or low == -span_mv:
        raise fb.BenchError(f"the comparator's trip point lies outside +-{span_mv:g} mV of its threshold")
    return (low + high) / 2


def dc_terms():
    """Output offset and the probed OTAs' output currents and input voltages, with node a and its scaler's
    current, as ngspice expressions."""
    node = "xdut.xfilter"
    names = {
        "vcm_v": "v(vcm)",
        "offset_mv": "(v(outp) - v(outn)) * 1e3",
        "gaa_in_mv": f"(v({node}.gaap) - v({node}.gaan)) * 1e3",
        "gaa_out_na": f"(i(v.{node}.vgaa_p) - i(v.{node}.vgaa_n)) * 0.5e9",
        "gin_in_mv": f"(v({node}.ginp) - v({node}.ginn)) * 1e3",
        "gin_out_na": f"(i(v.{node}.vgin1_p) + i(v.{node}.vgin2_p) - i(v.{node}.vgin1_n) - i(v.{node}.vgin2_n)) * 0.5e9",
        "gba_in_mv": f"(v({node}.gbap) - v({node}.gban)) * 1e3",
        "node_a_mv": "(v(xdut.ap) - v(xdut.an)) * 1e3",
        "sca_in_na": f"(i(v.{node}.vsca_n) - i(v.{node}.vsca_p)) * 0.5e9",
    }
    names |= {f"{unit}_out_na": f"(i(v.{node}.v{unit}_p) - i(v.{node}.v{unit}_n)) * 0.5e9"
              for unit in ("gin1", "gin2", "gba")}
    return names


# the replay's DC terms, also written at the end of the power-up transient for a sample whose operating point
# fell back
SETTLED_TERMS = ("gaa_in_mv", "gaa_out_na", "gin_in_mv", "gba_in_mv", "node_a_mv", "sca_in_na",
                 "gin1_out_na", "gin2_out_na", "gba_out_na")


def operating_point_lines():
    """The DC terms at rest."""
    lines = ["op"]
    for name, expression in dc_terms().items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return lines


def band_deck(filter_path, supply):
    node = "xdut.xfilter"
    lines = [netlist(filter_path, supply), ".control", "set wr_singlescale",
             'echo "step: settle"',
             f"alter @vsupply[pwl] = [ 0 0 {RAMP_US:g}u {supply:g} 1 {supply:g} ]",
             f"tran 1u {SETTLE_MS:g}m 0 5u uic",
             "let offset = v(outp) - v(outn)",
             *(f"let {name} = {dc_terms()[name]}" for name in SETTLED_TERMS),
             f"wrdata settle.txt offset {' '.join(SETTLED_TERMS)}",
             f"alter @vsupply[pwl] = [ 0 {supply:g} {RAMP_US:g}u {supply:g} 1 {supply:g} ]",
             'echo "step: op"',
             *operating_point_lines()]
    for code in CODES:
        lines += [f'echo "step: ac{code}"', *set_code(code, supply), "ac dec 100 10 20k",
                  "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))", f"wrdata ac{code}.txt gain"]
        if code == OFFSET_CODE:
            # in-place transconductance of Gaa and of the Gin pair, for their input offsets
            lines += [f"let gaa_g = (i(v.{node}.vgaa_p) - i(v.{node}.vgaa_n)) * 0.5 / (v({node}.gaap) - v({node}.gaan))",
                      f"let gin_g = (i(v.{node}.vgin1_p) + i(v.{node}.vgin2_p) - i(v.{node}.vgin1_n) - i(v.{node}.vgin2_n))"
                      f" * 0.5 / (v({node}.ginp) - v({node}.ginn))",
                      "wrdata transconductance.txt gaa_g gin_g"]
        # each node-a OTA's own transconductance in place at this code
        for unit, net in NODE_A_OTAS.items():
            lines.append(f"let {unit}_g = (i(v.{node}.v{unit}_p) - i(v.{node}.v{unit}_n)) * 0.5"
                         f" / (v({node}.{net}p) - v({node}.{net}n))")
        lines.append(f"wrdata inplace{code}.txt {' '.join(f'{unit}_g' for unit in NODE_A_OTAS)}")
    lines += ['echo "step: end"', ".endc"]
    return "\n".join(lines)


def nominal_header():
    """The corner's header with the mismatch sections swapped for the plain ones, for the cells' own values."""
    text = Path(fb.environment("SIGNOFF_HEADER")).read_text()
    path = fb.folder() / "nominal_header.spice"
    path.write_text(re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text, flags=re.M | re.I))
    return path


def inplace_transconductance(code, frequency):
    """Each node-a OTA's complex transconductance in place at a code, at the swept point nearest frequency."""
    rows = fb.wrdata_rows(fb.folder() / f"inplace{code}.txt")
    row = min(rows, key=lambda row: abs(row[0] - frequency))
    return {unit: complex(row[1 + 2 * k], row[2 + 2 * k]) for k, unit in enumerate(NODE_A_OTAS)}


def signed_magnitude(g):
    return math.copysign(abs(g), g.real)


def gain_ratio_table(inplace, table):
    """Gaa's in-place G over its block G at the swept codes, interpolated linearly over all 32 codes."""
    swept = sorted(inplace)
    ratios = [abs(inplace[code]) / table[code] for code in swept]
    result = {}
    for code in range(32):
        result[code] = float(np.interp(code, swept, ratios))
    return result


def replay_deck(filter_path, supply, code):
    """The sample's own netlist at a static code, AC only."""
    return "\n".join([netlist(filter_path, supply), ".control", "set wr_singlescale", *set_code(code, supply),
                      "ac dec 100 10 20k", "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                      "wrdata replay_ac.txt gain", ".endc"])


def node_a_terms(found):
    """The sample's node-a DC terms in place at code 16: each OTA's offset as the model takes it
    (i = G (v + offset)) and the scaler's DC error at zero differential voltage."""
    low = inplace_transconductance(OFFSET_CODE, 0.0)
    inputs = {"gin1": "gin_in_mv", "gin2": "gin_in_mv", "gaa": "gaa_in_mv", "gba": "gba_in_mv"}
    terms = {}
    for unit, input_name in inputs.items():
        g = signed_magnitude(low[unit])
        if not g:
            raise fb.BenchError(f"{unit} shows no transconductance in place")
        terms[f"{unit}.offset"] = found[f"{unit}_out_na"] * 1e-9 / g - found[input_name] * 1e-3
        terms[f"{unit}.g_inplace"] = g
    return terms


def replay(found, supply, filter_path, comparator_mv, swept_codes):
    """The model's calibration on the sample's own node-a terms and the cells' values at the corner, then the
    sample's AC at the code it chose."""
    import response
    # the cells' OTA table at every fourth code, since Gaa's own G comes from the sample's in-place runs
    parameters, _ = model.block_parameters(supply, nominal_header(), CELL_CODES)
    terms = node_a_terms(found)
    figures = {}

    # the scaler's current into node a is its error less its leakage times the node's voltage
    sca_error = found["sca_in_na"] * 1e-9 + parameters["scaler_c1.leakage"] * found["node_a_mv"] * 1e-3
    overrides = {f"{unit}.offset": terms[f"{unit}.offset"] for unit in NODE_A_OTAS}
    overrides["sca.dc_error"] = sca_error
    overrides["comparator.offset"] = comparator_mv * 1e-3
    table = {code: parameters[f"ota.g.{code}"] for code in range(32)}
    swept = {code: inplace_transconductance(code, model.PROBE_HZ)["gaa"] for code in swept_codes}
    for code, ratio in gain_ratio_table(swept, table).items():
        overrides[f"gaa.g.{code}"] = table[code] * ratio

    # node a's DC error current in calibration, against Gaa's reference current
    error = sca_error
    for unit, sign in (("gin1", 1), ("gin2", 1), ("gaa", -1), ("gba", -1)):
        error += sign * terms[f"{unit}.g_inplace"] * terms[f"{unit}.offset"]
        figures[f"{unit}_model_offset_mv"] = terms[f"{unit}.offset"] * 1e3
    figures["sca_dc_error_na"] = sca_error * 1e9
    figures["node_a_dc_error_na"] = error * 1e9
    figures["node_a_dc_error_pct"] = 100 * error / (terms["gaa.g_inplace"] * model.REFERENCE_V)

    parameter_path = fb.folder() / "replay_parameters.txt"
    try:
        model_params.write(parameter_path, parameters | overrides)
    except model_params.BadParameter as error:
        raise fb.BenchError(str(error)) from None
    try:
        replayed = model.run_model(parameter_path)
    except fb.BenchError:
        if "done never rose" not in (fb.folder() / "model.log").read_text():
            raise
        figures["converged"] = 0
        return figures
    code = int(replayed["code"])
    pass1, pass2 = int(replayed["pass1"]), int(replayed["pass2"])
    figures |= {"replay_pass1": pass1, "replay_pass2": pass2, "replay_code": code,
                "model_band_edge_hz": replayed["band_edge_hz"]}
    figures["converged"] = int(pass1 not in RAIL_CODES and pass2 not in RAIL_CODES)

    log = fb.run("replay_ac", replay_deck(filter_path, supply, code), minutes=5)
    if fb.FALLBACK.search(log):
        raise fb.BenchError(f"replay_ac: the operating point at code {code} fell back on ngspice's transient one")
    try:
        band = response.figures(response.read_response(fb.folder() / "replay_ac.txt"))
    except response.BadInput as error:
        raise fb.BenchError(f"replay_ac: {error}") from None
    figures["band_edge_hz"] = band["band_edge_hz"]
    figures["band_edge_error_pct"] = band["band_edge_error_pct"]
    return figures


def steps(log):
    """The log cut at each 'step: NAME' line."""
    parts = re.split(r"^step: (\w+)$", log, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def failed_steps(log):
    """Steps that stand on a transient-fallback operating point, or on none."""
    return [name for name, text in steps(log).items() if FAILED.search(text)]


def values(text):
    return {name: float(number) for name, number in VALUE.findall(text)}


def main():
    import response
    supply = fb.vdd()
    filter_path = probed_filter()
    notes = []

    # ngspice's errors are judged step by step, since a failed operating point voids only what stands on it
    log = fb.run("band", band_deck(filter_path, supply), minutes=10, check=False)
    found = values(steps(log).get("op", ""))
    bad = failed_steps(log)
    if "end" not in steps(log):
        raise fb.BenchError(f"the run stopped early; see {fb.folder() / 'band.log'}")
    figures = {"op_converged": 0 if "op" in bad else 1}

    # an operating point reached through the transient fallback is a state, not an offset, so the offset
    # then comes from the power-up transient, once it has settled
    settled_terms = {}
    if "settle" not in bad:
        settle = fb.wrdata_rows(fb.folder() / "settle.txt")
        last = [1e3 * row[1] for row in settle if row[0] >= settle[-1][0] - LAST_MS * 1e-3]
        figures["settled_offset_mv"] = last[-1]
        figures["settle_drift_mv"] = max(last) - min(last)
        if len(settle[-1]) == 2 + len(SETTLED_TERMS):
            settled_terms = dict(zip(SETTLED_TERMS, settle[-1][2:]))
    if "op" not in bad and "offset_mv" in found:
        figures["output_offset_mv"] = found["offset_mv"]
    elif figures.get("settle_drift_mv", math.inf) <= SETTLED_MV:
        figures["output_offset_mv"] = figures["settled_offset_mv"]
    else:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        raise fb.BenchError("neither the operating point at rest nor the power-up transient gave a settled "
                            "output offset, so this sample has none")

    # a code whose AC run has no figure is left out, and what reads it is not measured
    edges = {}
    for code in CODES:
        if f"ac{code}" in bad:
            notes.append(f"the AC run at code {code} stands on a transient-fallback operating point, or on none")
            continue
        try:
            band = response.figures(response.read_response(fb.folder() / f"ac{code}.txt"))
        except response.BadInput as error:
            notes.append(f"code {code}: {error}")
            continue
        edges[code] = band["band_edge_hz"]
        figures[f"band_edge_code{code}_hz"] = band["band_edge_hz"]
    ordered = sorted(edges.items())
    for (low_code, low_edge), (high_code, high_edge) in zip(ordered, ordered[1:]):
        if high_edge <= low_edge:
            break
        if low_edge <= 3000.0 <= high_edge:
            figures["code_at_3k"] = low_code + (high_code - low_code) * (3000.0 - low_edge) / (high_edge - low_edge)
    if len(edges) == len(CODES):
        figures["edge_monotonic"] = int(all(low < high for (_, low), (_, high) in zip(ordered, ordered[1:])))

    transconductance = ([] if "op" in bad or f"ac{OFFSET_CODE}" in bad
                        else fb.wrdata_rows(fb.folder() / "transconductance.txt")[0])
    for name, column in (("gaa", 1), ("gin", 3)) if transconductance else ():
        g = math.hypot(transconductance[column], transconductance[column + 1])
        g = math.copysign(g, transconductance[column])
        figures[f"{name}_g_us"] = g * 1e6
        if f"{name}_out_na" in found and g:
            figures[f"{name}_offset_mv"] = found[f"{name}_in_mv"] - found[f"{name}_out_na"] * 1e-9 / g * 1e3

    # the comparator alone at the vcm of the sample's operating point
    if "vcm_v" in found:
        figures["comparator_offset_mv"] = comparator_offset_mv(found["vcm_v"], supply)
    else:
        notes.append("no operating point, so the comparator's offset was not measured")

    # The replay needs every in-place term, so a sample without one has no converged or band edge figure. When the
    # operating point fell back, the terms come from the end of the power-up transient once it has settled.
    terms = None
    if "op" not in bad and set(SETTLED_TERMS) <= set(found):
        terms = found
    elif settled_terms and figures.get("settle_drift_mv", math.inf) <= SETTLED_MV:
        terms = settled_terms
    # Gaa's G table takes the codes whose AC run stood, held flat beyond the outermost ones
    swept = [code for code in CODES if f"ac{code}" not in bad]
    if terms and "comparator_offset_mv" in figures and OFFSET_CODE in swept and len(swept) >= 2:
        figures |= replay(terms, supply, filter_path, figures["comparator_offset_mv"], swept)
    else:
        notes.append("a term of the replay is missing, so calibration was not replayed")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"mismatch: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    fb.guard("mismatch", main)
