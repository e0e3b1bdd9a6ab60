"""Parameter file of the real-number model: one `key value` pair a line, read by model/parameters.sv."""

import math
from pathlib import Path

KEY_CHARACTERS = set("abcdefghijklmnopqrstuvwxyz0123456789_.")


class BadParameter(Exception):
    pass


def write(path, values):
    """Write the pairs in the order given. Every value must be a finite number."""
    lines = []
    for key, value in values.items():
        if not key or set(key) - KEY_CHARACTERS:
            raise BadParameter(f"key {key!r} holds characters the model's reader does not take")
        number = float(value)
        if not math.isfinite(number):
            raise BadParameter(f"{key} is {value}, not a finite number")
        lines.append(f"{key} {number:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BadParameter(f"{path}:{number}: expected a key and a value")
        values[words[0]] = float(words[1])
    return values
