"""Reader for ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, garbled or cut short."""


def read(path):
    """The first plot of a raw file as {lower-case vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()

    for marker in (b"Binary:\n", b"Values:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = data[:cut].decode("ascii", errors="replace")
    body = data[cut + len(marker):]

    fields = {}
    lines = header.split("\n")
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            variable_lines = lines[number + 1:]
            break
        fields[key.strip()] = value.strip()
    else:
        raise RawError(f"{path}: no Variables: section")

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")

    names = []
    for line in variable_lines:
        words = line.split()
        if len(words) >= 3:
            names.append(words[1].lower())
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    if marker == b"Binary:\n":
        expected = points * count * 8
        if len(body) < expected:
            raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
        table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(path, body.decode("ascii", errors="replace"), points, count)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _ascii_values(path, text, points, count):
    words = text.split()
    table = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(words[position]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            for column in range(count):
                table[point, column] = float(words[position + 1 + column].split(",")[0])
            position += 1 + count
    except (IndexError, ValueError):
        raise RawError(f"{path}: data ends or breaks at point {point}") from None
    return table
