#!/usr/bin/env python3
"""Parameters of the real-number model from block runs at the corner, the model's calibration and band edge,
and the transistor filter's band edge at the model's code."""

import math
import re
import subprocess

import filterbench as fb
import mismatch
import model_fit
import model_params

CODES = range(32)
PROBE_HZ = 3000.0
REFERENCE_V = 0.1
THRESHOLD_V = 0.4
# the scalers' bias does not follow the code, so they are measured once at mid code
SCALER_CODE = 16
# packages first
SOURCES = [fb.ROOT / "model" / f"{name}.sv" for name in
           ("parameters", "complex_math", "ota", "scaler", "comparator", "nano_scaler_model")]
SOURCES.append(fb.ROOT / "rtl" / "cal_sar.sv")
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def code_lines(code, supply):
    return [f"alter vb{bit} dc = {supply if (code >> bit) & 1 else 0:g}" for bit in range(5)]


def ota_deck(supply, header=None, codes=CODES):
    """OTA with its CMFB on the bias cell, outputs closed through 0 V sources as in ota_gm. At every code the
    small-signal G at 3 kHz, and the output current at 0 and at +-100 mV differential input."""
    lines = [
        "* model: OTA against code",
        f'.include "{header or fb.environment("SIGNOFF_HEADER")}"',
        f'.include "{fb.environment("SIGNOFF_NETLIST")}"',
        f"vdd vdd 0 {supply:g}",
        *(f"vb{bit} b{bit} 0 0\nrc{bit} d{bit} b{bit} 1k" for bit in range(5)),
        "xb d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vdd 0 bias",
        "vip inp vcm dc 0 ac 0.5",
        "vin inn vcm dc 0 ac 0.5 180",
        "vop outp hold 0",
        "von outn hold 0",
        "* probes between the OTA and the node, so that the OTA's own output admittance is read apart from the CMFB's",
        "vpp outp op 0",
        "vpn outn on 0",
        "xota inp inn op on cmfb vtail vtune vcas vdd 0 ota",
        "xcm outp outn vcm cmfb vbias vdd 0 cmfb",
        ".control",
        "save vcm i(vop) i(von) i(vip) i(vin) i(vpp) i(vpn)",
    ]
    half = REFERENCE_V / 2
    for code in codes:
        lines += code_lines(code, supply)
        lines += ["alter vip dc = 0", "alter vin dc = 0", "op",
                  "let idiff = (i(vop) - i(von)) / 2", f'echo "i0_{code} = $&idiff"']
        if code == 16:
            lines += ["let vcm_v = v(vcm)", 'echo "vcm_v = $&vcm_v"']
        lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                  "let g = (i(vop) - i(von)) / 2",
                  f'let gr = real(g)', f'let gi = imag(g)',
                  f'echo "g_re_{code} = $&gr"', f'echo "g_im_{code} = $&gi"']
        if code == 16:
            # input admittance with the same drive, output admittance with the drive moved to the outputs
            lines += ["let y = (i(vin) - i(vip)) / 2", "let yr = real(y)", "let yi = imag(y)",
                      'echo "yin_re = $&yr"', 'echo "yin_im = $&yi"',
                      "alter @vip[acmag] = 0", "alter @vin[acmag] = 0",
                      "alter @vop[acmag] = 0.5", "alter @von[acmag] = 0.5", "alter @von[acphase] = 180",
                      f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                      "let y = (i(vpp) - i(vpn)) / 2", "let yr = real(y)", "let yi = imag(y)",
                      'echo "yout_re = $&yr"', 'echo "yout_im = $&yi"',
                      "let y = (i(von) - i(vop)) / 2 - y", "let yr = real(y)", "let yi = imag(y)",
                      'echo "ycmfb_re = $&yr"', 'echo "ycmfb_im = $&yi"',
                      "alter @vip[acmag] = 0.5", "alter @vin[acmag] = 0.5",
                      "alter @vop[acmag] = 0", "alter @von[acmag] = 0"]
        for sign, name in ((1, "ip"), (-1, "in")):
            lines += [f"alter vip dc = {sign * half:g}", f"alter vin dc = {-sign * half:g}", "op",
                      "let idiff = (i(vop) - i(von)) / 2", f'echo "{name}_{code} = $&idiff"']
    lines += [".endc"]
    return "\n".join(lines)


def scaler_deck(cell, code, supply, header=None):
    """One scaler on the bias cell at a code, inputs held at vcm through 1e6 H, with 0 V probes at its pins so
    that its own admittance is read. The 0.5 pF a side stands for the OTA outputs, as in scaler_ac."""
    return "\n".join([
        f"* model: {cell} at code {code}",
        f'.include "{header or fb.environment("SIGNOFF_HEADER")}"',
        f'.include "{fb.environment("SIGNOFF_NETLIST")}"',
        f"vdd vdd 0 {supply:g}",
        f"vddb vddb 0 {supply:g}",
        *(f"vcode{bit} d{bit} 0 {supply if (code >> bit) & 1 else 0:g}" for bit in range(5)),
        "xbias d0 d1 d2 d3 d4 vtune vtail vcas vbn vbp vbias vcm vddb 0 bias",
        "ecm cm 0 vcm 0 1",
        "lp cm inp 1e6",
        "ln cm inn 1e6",
        "xcpp inp 0 cparasitic c=0.5p",
        "xcpn inn 0 cparasitic c=0.5p",
        "vrst rst 0 0",
        "rrstb vddb rstb 10k",
        "iac inn inp dc 0 ac 1",
        "vprobep inp sp 0",
        "vproben inn sn 0",
        f"xdut sp sn rst rstb vbn vbp vcas vdd 0 {cell}",
        ".control",
        "set wr_singlescale",
        "save inp inn vcm i(vprobep) i(vproben)",
        "op",
        "let error = (i(vproben) - i(vprobep)) / 2",
        'echo "dc_error = $&error"',
        "ac dec 20 10 10meg",
        "let y = (i(vprobep) - i(vproben)) / 2 / (v(inp) - v(inn))",
        f"wrdata {cell}_y.txt y",
        ".endc",
    ])


def values(log):
    return {name: float(number) for name, number in VALUE.findall(log)}


def ota_parameters(found, codes=CODES):
    """G and compression against code, offset at code 16 and the excess phase at 3 kHz, with the port admittances.
    Codes between those run are interpolated in a straight line."""
    missing = {"i0_16", "yout_re", "yout_im", "yin_im", "ycmfb_re", "ycmfb_im", "vcm_v"} - set(found)
    if missing:
        raise fb.BenchError(f"the OTA run gave no {', '.join(sorted(missing))}")
    parameters = {}
    for code in codes:
        keys = (f"g_re_{code}", f"g_im_{code}", f"ip_{code}", f"in_{code}", f"i0_{code}")
        if any(key not in found for key in keys):
            raise fb.BenchError(f"the OTA run gave no figures at code {code}")
        gain = complex(found[f"g_re_{code}"], found[f"g_im_{code}"])
        if gain.real <= 0:
            raise fb.BenchError(f"the OTA's G at code {code} is {gain} S, not a positive transconductance")
        parameters[f"ota.g.{code}"] = abs(gain)
        large_signal = (found[f"ip_{code}"] - found[f"in_{code}"]) / (2 * REFERENCE_V)
        parameters[f"ota.compression.{code}"] = large_signal / abs(gain)
    run = sorted(codes)
    for code in CODES:
        if code in run:
            continue
        low = max(step for step in run if step < code)
        high = min(step for step in run if step > code)
        share = (code - low) / (high - low)
        for name in ("g", "compression"):
            below, above = parameters[f"ota.{name}.{low}"], parameters[f"ota.{name}.{high}"]
            parameters[f"ota.{name}.{code}"] = below + share * (above - below)
    middle = complex(found["g_re_16"], found["g_im_16"])
    parameters["ota.offset"] = found["i0_16"] / abs(middle)
    parameters["ota.tau"] = model_fit.excess_phase_tau(middle, PROBE_HZ)
    parameters["ota.compression_level"] = REFERENCE_V
    omega = 2 * math.pi * PROBE_HZ
    parameters["ota.output_conductance"] = found["yout_re"]
    parameters["ota.output_capacitance"] = found["yout_im"] / omega
    parameters["ota.input_capacitance"] = found["yin_im"] / omega
    parameters["cmfb.input_capacitance"] = found["ycmfb_im"] / omega
    parameters["cmfb.input_conductance"] = found["ycmfb_re"]
    return parameters


def scaler_parameters(cell, supply, code, header=None):
    log = fb.run(cell, scaler_deck(cell, code, supply, header), minutes=5)
    if fb.FALLBACK.search(log):
        raise fb.BenchError(f"{cell}: the operating point fell back on ngspice's transient one")
    found = values(log)
    if "dc_error" not in found:
        raise fb.BenchError(f"{cell}: no DC error current in the log")
    try:
        fit = model_fit.scaler(fb.wrdata_rows(fb.folder() / f"{cell}_y.txt"))
    except model_fit.BadFit as error:
        raise fb.BenchError(f"{cell}: {error}") from None
    fit["dc_error"] = found["dc_error"]
    return {f"{cell}.{name}": value for name, value in fit.items()}


def run_model(parameter_path):
    """Compile the model with cal_sar and run it on the parameter file. Returns its figures."""
    here = fb.folder()
    binary = here / "nano_scaler_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "nano_scaler_model", "-o", str(binary),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise fb.BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_path}"], cwd=here,
                         capture_output=True, text=True, timeout=600)
    (here / "model.log").write_text(ran.stdout + ran.stderr)
    found = values(ran.stdout)
    if ran.returncode != 0 or "band_edge_hz" not in found:
        raise fb.BenchError(f"the model stopped without a band edge; see {here / 'model.log'}")
    return found


def block_parameters(supply, header=None, codes=CODES):
    """The cells' values from the OTA and scaler runs, and vcm, without the comparator."""
    log = fb.run("ota", ota_deck(supply, header, codes), minutes=10)
    if fb.FALLBACK.search(log):
        raise fb.BenchError("ota: an operating point fell back on ngspice's transient one")
    found = values(log)
    parameters = ota_parameters(found, codes)
    for cell in ("scaler_c1", "scaler_c2"):
        parameters |= scaler_parameters(cell, supply, SCALER_CODE, header)
    parameters["bench.reference"] = REFERENCE_V
    parameters["bench.threshold"] = THRESHOLD_V
    return parameters, found["vcm_v"]


def main():
    supply = fb.vdd()

    # block runs
    parameters, vcm = block_parameters(supply)
    parameters["comparator.offset"] = mismatch.comparator_offset_mv(vcm, supply) * 1e-3
    parameter_path = fb.folder() / "model_parameters.txt"
    try:
        model_params.write(parameter_path, parameters)
    except model_params.BadParameter as error:
        raise fb.BenchError(str(error)) from None

    # the model's calibration and band edge, then the transistors at its code
    model = run_model(parameter_path)
    code = int(model["code"])
    transistors = fb.ac_figures("ac_code", code)

    # converged: done rose (run_model stops otherwise) and neither pass ended on a rail
    converged = int(all(model[name] not in (0, 31) for name in ("pass1", "pass2")))
    figures = {
        "code": code,
        "code_pass1": model["pass1"],
        "code_pass2": model["pass2"],
        "converged": converged,
        "model_band_edge_hz": model["band_edge_hz"],
        "transistor_band_edge_hz": transistors["band_edge_hz"],
        "band_edge_agreement_pct": 100 * (model["band_edge_hz"] / transistors["band_edge_hz"] - 1),
        "model_dc_gain_db": model["dc_gain_db"],
        "transistor_dc_gain_db": transistors["dc_gain_db"],
    }
    figures |= {f"model_{name}": value for name, value in model.items() if name.startswith("strobe")}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("parameters used:")
    for name, value in parameters.items():
        print(f"  {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("model", main)
