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
    real and imaginary admittance.

    The leakage is the conductance at the lowest frequency. C and the net time constant tau_zero - tau_pole come
    from the equivalent capacitance between low_hz and high_hz, where the band edge lies at any code: C is its
    mean real part, and the net time constant is the slope of its phase against frequency. The pole sits where
    the admittance has lost 45 degrees against a capacitor above that band, and the zero follows from the net
    time constant."""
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
    ceq = float(np.mean(capacitance.real))
    if ceq <= 0:
        raise BadFit(f"the admittance gives a capacitance of {ceq:g} F")
    net = float(np.sum(omega * capacitance.imag / ceq) / np.sum(omega ** 2))

    phase_error = np.degrees(np.angle(admittance)) - 90
    above = np.nonzero((frequency > high_hz) & (phase_error <= -45))[0]
    if not len(above) or above[0] == 0:
        raise BadFit("the admittance never loses 45 degrees within the sweep, so it shows no pole")
    k = above[0]
    u = (-45 - phase_error[k - 1]) / (phase_error[k] - phase_error[k - 1])
    pole_hz = math.exp(math.log(frequency[k - 1]) + u * math.log(frequency[k] / frequency[k - 1]))
    tau_pole = 1 / (2 * math.pi * pole_hz)
    if tau_pole + net <= 0:
        raise BadFit(f"the net time constant {net:g} s puts the zero in the right half plane")
    return {"capacitance": ceq, "tau_zero": tau_pole + net, "tau_pole": tau_pole, "leakage": leakage}


def scaler_admittance(fit, frequency):
    s = 2j * math.pi * frequency
    return fit["leakage"] + s * fit["capacitance"] * (1 + s * fit["tau_zero"]) / (1 + s * fit["tau_pole"])


def excess_phase_tau(gain, frequency):
    """Time constant of a first-order pole with the phase of gain at frequency. A lead gives a negative one."""
    return -math.tan(cmath.phase(gain)) / (2 * math.pi * frequency)
