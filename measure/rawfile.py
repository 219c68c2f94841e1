"""ngspice raw files, binary or ASCII."""

from pathlib import Path

import numpy as np

from . import MeasureError


def read(path):
    """Return {vector name: array} for the first plot of an ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise MeasureError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise MeasureError(f"{path}: garbled variable list")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    points = int(header.get("no. points", "0"))
    complex_values = "complex" in header.get("flags", "").lower()
    width = 2 if complex_values else 1
    if points < 1:
        raise MeasureError(f"{path}: no points")
    if binary:
        needed = points * len(names) * width * 8
        block = data[position:position + needed]
        if len(block) < needed:
            raise MeasureError(f"{path}: data section is cut short")
        values = np.frombuffer(block, dtype="<f8").reshape(points, len(names) * width)
        if complex_values:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values = _ascii_values(data[position:].decode("latin-1"), points, len(names),
                               complex_values, path)
    return {name: np.array(values[:, index]) for index, name in enumerate(names)}


def _ascii_values(text, points, count, complex_values, path):
    numbers = []
    for word in text.split():
        for part in word.split(","):
            if part:
                numbers.append(part)
    per_point = count * (2 if complex_values else 1) + 1
    if len(numbers) < points * per_point:
        raise MeasureError(f"{path}: data section is cut short")
    try:
        table = np.array(numbers[:points * per_point], dtype=float).reshape(points, per_point)
    except ValueError:
        raise MeasureError(f"{path}: unreadable number in data section") from None
    table = table[:, 1:]
    if complex_values:
        return table[:, 0::2] + 1j * table[:, 1::2]
    return table


def vector(vectors, name, path="raw file"):
    """One vector by name, with a clear error when it is missing."""
    key = name.lower()
    if key not in vectors:
        raise MeasureError(f"{path}: no vector {name}")
    return vectors[key]
