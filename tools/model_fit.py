"""Block parameters of the real-number model from small-signal runs."""

import cmath
import math

import numpy as np

# the scaler's zero and pole are fitted where the band edge lies at any code
FIT_LOW_HZ, FIT_HIGH_HZ = 1000.0, 6000.0


class BadFit(Exception):
    pass


def scaler(rows, low_hz=FIT_LOW_HZ, high_hz=FIT_HIGH_HZ):
    """Leakage, Ceq, zero and pole of Y = G_leak + s*C*(1 + s*tau_zero)/(1 + s*tau_pole) from rows of frequency,
    real and imaginary admittance. The leakage is the conductance at the lowest frequency. The rest comes from a
    linear least-squares fit (Levy's) of the equivalent capacitance between low_hz and high_hz, each point
    weighted by its own size."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 2:
        raise BadFit("expected rows of frequency, real and imaginary admittance")
    frequency = rows[:, 0]
    admittance = rows[:, 1] + 1j * rows[:, 2]
    leakage = admittance[0].real
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if inside.sum() < 3:
        raise BadFit(f"fewer than three points between {low_hz:g} and {high_hz:g} Hz")
    omega = 2 * math.pi * frequency[inside]
    capacitance = (admittance[inside] - leakage) / (1j * omega)

    # C_eff (1 + j w tau_pole) = C + j w C tau_zero, linear in C, C*tau_zero and tau_pole
    matrix, target = [], []
    for w, value in zip(omega, capacitance):
        row = np.array([1.0, 1j * w, -1j * w * value]) / abs(value)
        matrix += [row.real, row.imag]
        target += [value.real / abs(value), value.imag / abs(value)]
    solution = np.linalg.lstsq(np.array(matrix), np.array(target), rcond=None)[0]
    ceq, ceq_tau_zero, tau_pole = (float(value) for value in solution)
    if ceq <= 0:
        raise BadFit(f"the fit gives a capacitance of {ceq:g} F")
    if tau_pole <= 0:
        raise BadFit(f"the fit gives a pole in the right half plane (tau_pole {tau_pole:g} s)")
    return {"capacitance": ceq, "tau_zero": ceq_tau_zero / ceq, "tau_pole": tau_pole, "leakage": leakage}


def scaler_admittance(fit, frequency):
    s = 2j * math.pi * frequency
    return fit["leakage"] + s * fit["capacitance"] * (1 + s * fit["tau_zero"]) / (1 + s * fit["tau_pole"])


def excess_phase_tau(gain, frequency):
    """Time constant of a first-order pole with the phase of gain at frequency. A lead gives a negative one."""
    return -math.tan(cmath.phase(gain)) / (2 * math.pi * frequency)
