"""ngspice raw file reader"""
import pathlib

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or garbled."""


def _header(data):
    fields = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("raw file ends inside its header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", -1))
            if count <= 0:
                raise RawError("raw file has no variable count before its variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError("raw file ends inside its variable list")
                parts = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawError(f"garbled variable line: {' '.join(parts)!r}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], position
        if ":" not in line:
            raise RawError(f"garbled header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Read the first plot of a raw file into a dict of name -> numpy array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data = path.read_bytes()
    fields, names, kind, position = _header(data)
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError("raw file has no point count") from error
    complex_data = "complex" in fields.get("flags", "").lower()
    count = len(names)
    if points <= 0 or count == 0:
        raise RawError("raw file holds no data")

    if kind == "Binary":
        dtype = np.complex128 if complex_data else np.float64
        size = np.dtype(dtype).itemsize * count * points
        if len(data) - position < size:
            raise RawError(f"raw file cut short: {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype=dtype, count=count * points, offset=position)
        table = values.reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("ascii", errors="replace"), points, count, complex_data)

    result = {name: table[:, column].copy() for column, name in enumerate(names)}
    if not complex_data:
        for name in result:
            result[name] = result[name].real
    return result


def _ascii_values(text, points, count, complex_data):
    tokens = text.split()
    table = np.zeros((points, count), dtype=np.complex128 if complex_data else np.float64)
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawError(f"garbled point index at point {point}")
            index += 1
            for column in range(count):
                token = tokens[index]
                index += 1
                if complex_data:
                    real, imag = token.split(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(token)
    except IndexError as error:
        raise RawError(f"raw file cut short at point {point} of {points}") from error
    except ValueError as error:
        raise RawError(f"garbled value at point {point}: {error}") from error
    return table
