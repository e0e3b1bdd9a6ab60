"""Frequency sweeps written by ngspice's wrdata: rows of frequency, real and imaginary."""

import math


class BadInput(Exception):
    pass


def read_complex(path, minimum=2):
    """Rows of (frequency, real, imaginary), sorted by rising frequency. Lines starting with * or # are comments."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadInput(f"{path}: can't read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        if len(words) < 3:
            raise BadInput(f"{path}:{number}: expected frequency, real and imaginary, got {line.strip()!r}")
        try:
            frequency, real, imaginary = (float(word) for word in words[:3])
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, (frequency, real, imaginary))):
            raise BadInput(f"{path}:{number}: a value is not finite in {line.strip()!r}")
        if frequency <= 0:
            raise BadInput(f"{path}:{number}: frequency {frequency} is not positive")
        rows.append((frequency, real, imaginary))

    if len(rows) < minimum:
        raise BadInput(f"{path}: needs at least {minimum} frequencies, found {len(rows)}")
    rows.sort()
    if any(a[0] == b[0] for a, b in zip(rows, rows[1:])):
        raise BadInput(f"{path}: a frequency appears twice")
    return rows
