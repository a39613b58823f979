"""Reader for ngspice raw files (binary or ascii, real transient data)."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Vectors of the first plot in a raw file, as a dict of lower-case name -> array."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path} is empty")

    names = []
    points = variables = None
    position = 0
    binary = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise RawError(f"{path}: complex data, expected a transient")
        elif key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: variable list before its count")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if binary is None or points is None or not names:
        raise RawError(f"{path}: no data section")

    if binary:
        count = points * len(names)
        array = np.frombuffer(data, dtype="<f8", count=min(count, (len(data) - position) // 8),
                              offset=position)
        if array.size != count:
            raise RawError(f"{path}: {array.size} of {count} values present")
        array = array.reshape(points, len(names))
    else:
        values = data[position:].decode("latin-1").split()
        numbers = []
        for token in values:
            try:
                numbers.append(float(token))
            except ValueError:
                continue
        # each point starts with its index
        width = len(names) + 1
        if len(numbers) != points * width:
            raise RawError(f"{path}: {len(numbers)} numbers for {points} points")
        array = np.array(numbers).reshape(points, width)[:, 1:]
    return {name: array[:, index].copy() for index, name in enumerate(names)}
