#!/usr/bin/env python3
"""Equivalent capacitance of a floating impedance scaler from its impedance against frequency."""

import argparse
import math
import sys

from sweep import BadInput, read_complex

BAND_DEG = 1.0
CEQ_HZ = 3000.0


def read_impedance(path):
    return read_complex(path, minimum=2)


def phase_error(row):
    """Degrees away from -90, the phase of an ideal capacitor."""
    return math.degrees(math.atan2(row[2], row[1])) + 90.0


def interpolate(x, x0, y0, x1, y1):
    """Straight line in log frequency."""
    u = (math.log(x) - math.log(x0)) / (math.log(x1) - math.log(x0))
    return y0 + u * (y1 - y0)


def crossing(a, b):
    """Frequency between rows a and b where the phase error reaches the band's edge."""
    ea, eb = phase_error(a), phase_error(b)
    edge = math.copysign(BAND_DEG, eb if abs(eb) > BAND_DEG else ea)
    u = (edge - ea) / (eb - ea)
    return math.exp(math.log(a[0]) + u * (math.log(b[0]) - math.log(a[0])))


def measure(rows, at_hz=CEQ_HZ):
    """Band edges, and Ceq at at_hz, of the in-band run that holds at_hz. Returns a dict and notes."""
    notes = []
    inside = [abs(phase_error(row)) <= BAND_DEG for row in rows]
    if not rows[0][0] <= at_hz <= rows[-1][0]:
        raise BadInput(f"the sweep {rows[0][0]:g} to {rows[-1][0]:g} Hz does not reach {at_hz:g} Hz")

    right = next(i for i, row in enumerate(rows) if row[0] >= at_hz)
    left = max(right - 1, 0) if rows[right][0] > at_hz else right
    if not (inside[left] and inside[right]):
        raise BadInput(f"the phase near {at_hz:g} Hz is {phase_error(rows[right]) - 90:.2f} deg, "
                       f"outside the band within {BAND_DEG:g} deg of -90")

    low = left
    while low > 0 and inside[low - 1]:
        low -= 1
    if low == 0:
        band_low = rows[0][0]
        notes.append(f"the band reaches the lowest frequency of the sweep, so band_low_hz is at most {band_low:g}")
    else:
        band_low = crossing(rows[low - 1], rows[low])

    high = right
    while high < len(rows) - 1 and inside[high + 1]:
        high += 1
    if high == len(rows) - 1:
        band_high = rows[-1][0]
        notes.append(f"the band reaches the highest frequency of the sweep, so band_high_hz is at least {band_high:g}")
    else:
        band_high = crossing(rows[high], rows[high + 1])

    a, b = rows[left], rows[right]
    magnitude = (math.exp(interpolate(at_hz, a[0], math.log(math.hypot(a[1], a[2])), b[0], math.log(math.hypot(b[1], b[2]))))
                 if a is not b else math.hypot(a[1], a[2]))
    ceq = 1.0 / (magnitude * 2 * math.pi * at_hz)
    return {"band_low_hz": band_low, "band_high_hz": band_high, "ceq_f": ceq}, notes


def value(text):
    """A capacitance or resistance such as 42.34p, 4.2e-11 or 10k."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
    try:
        for suffix, factor in sorted(scale.items(), key=lambda item: -len(item[0])):
            if text.lower().endswith(suffix):
                return float(text[:-len(suffix)]) * factor
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a value: {text!r}") from None


def damping_capacitance(cd, rd, at_hz=CEQ_HZ):
    """Capacitance that Cd in series with Rd adds across the inputs at at_hz."""
    wrc = 2 * math.pi * at_hz * rd * cd
    return cd / (1 + wrc * wrc)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rest", help="impedance at rest: rows of frequency, real, imaginary")
    parser.add_argument("--cb", type=value, required=True, help="base capacitor, e.g. 42.34p")
    parser.add_argument("--gain", type=float, required=True, help="mirror gain N1*N2*N3")
    parser.add_argument("--cd", type=value, required=True, help="damping capacitor across the inputs, e.g. 12p (0 for none)")
    parser.add_argument("--rd", type=value, default=0.0, help="resistance in series with the damping capacitor, e.g. 10k")
    parser.add_argument("--design", type=value, help="the ladder's design value of Ceq, e.g. 338.7p")
    parser.add_argument("--offset", nargs=2, metavar=("POSITIVE", "NEGATIVE"),
                        help="impedance files with a DC offset of either sign")
    args = parser.parse_args(argv)
    if args.cb <= 0 or args.gain <= 0:
        parser.error("--cb and --gain must be positive")
    if args.cd < 0 or args.rd < 0:
        parser.error("--cd and --rd must not be negative")
    if args.design is not None and args.design <= 0:
        parser.error("--design must be positive")

    try:
        rest, notes = measure(read_impedance(args.rest))
        # the multiplier against N1*N2*N3*Cb, without the damping capacitor that sits beside it
        multiplied = rest["ceq_f"] - damping_capacitance(args.cd, args.rd)
        lines = [("band_low_hz", rest["band_low_hz"]), ("band_high_hz", rest["band_high_hz"]),
                 ("ceq_pf", rest["ceq_f"] * 1e12), ("ceq_multiplied_pf", multiplied * 1e12),
                 ("ceq_error_pct", 100 * (multiplied / (args.gain * args.cb) - 1))]
        if args.design is not None:
            lines.append(("ceq_design_error_pct", 100 * (rest["ceq_f"] / args.design - 1)))
        if args.offset:
            shifts = []
            for sign, path in zip(("pos", "neg"), args.offset):
                moved, more = measure(read_impedance(path))
                notes += [f"{sign}: {note}" for note in more]
                shifts.append(100 * (moved["ceq_f"] / rest["ceq_f"] - 1))
                lines.append((f"ceq_offset_{sign}_pct", shifts[-1]))
            lines.append(("ceq_offset_worst_pct", max(shifts, key=abs)))
    except BadInput as error:
        print(f"ceq: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, number in lines:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
