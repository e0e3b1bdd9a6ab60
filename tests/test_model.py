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


def test_scaler_fit_returns_the_parts_it_was_made_from():
    truth = {"capacitance": 340e-12, "tau_zero": 2.0e-5, "tau_pole": 1.99e-5, "leakage": 4e-9}
    rows = [(f, y.real, y.imag) for f in np.logspace(1, 5, 81)
            for y in [model_fit.scaler_admittance(truth, f)]]
    fit = model_fit.scaler(rows)
    assert fit["capacitance"] == pytest.approx(truth["capacitance"], rel=1e-6)
    assert fit["tau_zero"] - fit["tau_pole"] == pytest.approx(1e-7, rel=1e-3)
    assert fit["leakage"] == pytest.approx(4e-9, rel=1e-2)


def test_scaler_fit_refuses_a_right_half_plane_pole():
    truth = {"capacitance": 340e-12, "tau_zero": 0, "tau_pole": -1e-5, "leakage": 0}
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
