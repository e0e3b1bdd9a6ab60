import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402
import model_params  # noqa: E402
import response  # noqa: E402

SOURCES = [ROOT / "model" / f"{name}.sv" for name in
           ("parameters", "complex_math", "ota", "scaler", "comparator", "nano_scaler_model")]
SOURCES.append(ROOT / "rtl" / "cal_sar.sv")
G16, C1, C2 = 4e-6, 338.7e-12, 232.7e-12


def ideal_parameters(**changes):
    values = {f"ota.g.{code}": G16 * (16 + code) / 32 for code in range(32)}
    values |= {f"ota.compression.{code}": 1.0 for code in range(32)}
    values |= {"ota.offset": 0, "ota.tau": 0, "ota.compression_level": 0.1, "ota.output_conductance": 0,
               "ota.output_capacitance": 0, "ota.input_capacitance": 0, "cmfb.input_capacitance": 0,
               "cmfb.input_conductance": 0, "comparator.offset": 0, "bench.reference": 0.1, "bench.threshold": 0.4}
    for cell, capacitance in (("scaler_c1", C1), ("scaler_c2", C2)):
        values |= {f"{cell}.capacitance": capacitance, f"{cell}.tau_zero": 1e-6, f"{cell}.tau_pole": 1e-6,
                   f"{cell}.leakage": 0, f"{cell}.dc_error": 0}
    return values | changes


def run_model(tmp_path, values):
    if subprocess.run(["which", "iverilog"], capture_output=True).returncode != 0:
        pytest.skip("no iverilog")
    path = tmp_path / "parameters.txt"
    model_params.write(path, values)
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "nano_scaler_model", "-o", str(binary), *map(str, SOURCES)],
                   check=True)
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={path}"], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in ran.stdout.splitlines() if " = " in line}


def ladder_edge(gain, c1=C1, c2=C2):
    frequency = np.logspace(1, 5, 4001)
    s = 2j * math.pi * frequency
    a, b, c = s * c1 + gain, s * c2, s * c1 + gain
    h = 2 * gain ** 3 / (a * (b * c + gain ** 2) + gain ** 2 * c)
    return response.figures([(f, v.real, v.imag) for f, v in zip(frequency, h)])["band_edge_hz"]


def resonant_scaler(frequency, capacitance=340e-12, lead=5e-8, leakage=4e-9, resonance_hz=120e3, q=5.0):
    """A capacitor with a lead and a damped resonance, as the scaler's admittance looks on the bias cell."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * resonance_hz
    return leakage + s * capacitance * (1 + s * lead) / (1 + s / (q * w0) + (s / w0) ** 2)


def test_scaler_fit_keeps_the_band_and_finds_the_pole():
    frequency = np.logspace(1, 7, 121)
    rows = [(f, y.real, y.imag) for f, y in zip(frequency, resonant_scaler(frequency))]
    fit = model_fit.scaler(rows)
    assert fit["capacitance"] == pytest.approx(340e-12, rel=1e-3)
    assert fit["leakage"] == pytest.approx(4e-9, rel=1e-2)
    for hertz in (1000.0, 3000.0, 6000.0):
        truth = resonant_scaler(hertz)
        model = model_fit.scaler_admittance(fit, hertz)
        assert math.degrees(cmath.phase(model / truth)) == pytest.approx(0, abs=0.005)
        assert abs(model / truth) == pytest.approx(1, abs=3e-3)
    phase = np.degrees(np.angle(resonant_scaler(frequency))) - 90
    pole_hz = 1 / (2 * math.pi * fit["tau_pole"])
    assert np.interp(math.log(pole_hz), np.log(frequency), phase) == pytest.approx(-45, abs=1)


def test_scaler_fit_refuses_an_admittance_without_a_pole():
    truth = {"capacitance": 340e-12, "tau_zero": 0, "tau_pole": 1e-9, "leakage": 0}
    rows = [(f, y.real, y.imag) for f in np.logspace(1, 5, 81) for y in [model_fit.scaler_admittance(truth, f)]]
    with pytest.raises(model_fit.BadFit):
        model_fit.scaler(rows)


def test_excess_phase_of_a_lag_and_a_lead():
    tau = 50e-9
    lag = 1 / (1 + 2j * math.pi * 3000 * tau)
    assert model_fit.excess_phase_tau(lag, 3000) == pytest.approx(tau, rel=1e-6)
    assert model_fit.excess_phase_tau(lag.conjugate(), 3000) == pytest.approx(-tau, rel=1e-6)


def test_parameter_file_takes_only_finite_numbers(tmp_path):
    model_params.write(tmp_path / "p.txt", {"ota.g.0": 2e-6})
    assert model_params.read(tmp_path / "p.txt") == {"ota.g.0": 2e-6}
    with pytest.raises(model_params.BadParameter):
        model_params.write(tmp_path / "p.txt", {"ota.offset": float("nan")})
    with pytest.raises(model_params.BadParameter):
        model_params.write(tmp_path / "p.txt", {"ota offset": 0})


def test_ideal_ladder_calibrates_to_the_ramp_and_reads_its_own_edge(tmp_path):
    found = run_model(tmp_path, ideal_parameters())
    # a straight ramp G*Vref*t/C1 over 167 cycles of 2 us crosses 400 mV between codes 16 and 17
    assert found["strobe1_va_mv"] == pytest.approx(G16 * 0.1 * 334e-6 / C1 * 1e3, rel=2e-3)
    assert (found["pass1"], found["pass2"], found["code"]) == (16, 16, 16)
    assert found["band_edge_hz"] == pytest.approx(ladder_edge(G16), rel=1e-4)
    assert found["dc_gain_db"] == pytest.approx(0, abs=1e-3)


def test_constant_current_on_node_a_moves_the_passes_apart_and_cancels(tmp_path):
    found = run_model(tmp_path, ideal_parameters(**{"gin1.offset": 3e-3}))
    assert found["pass1"] < 16 < found["pass2"]
    assert abs(found["code"] - 16) <= 1


def test_missing_parameter_stops_the_model(tmp_path):
    values = ideal_parameters()
    del values["comparator.offset"]
    model_params.write(tmp_path / "parameters.txt", values)
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "nano_scaler_model", "-o", str(binary), *map(str, SOURCES)],
                   check=True)
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={tmp_path / 'parameters.txt'}"],
                         capture_output=True, text=True)
    assert "band_edge_hz" not in ran.stdout
    assert "comparator.offset" in ran.stdout + ran.stderr
