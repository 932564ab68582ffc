"""Reader for ngspice raw files, binary or ASCII."""

import numpy as np


class RawError(ValueError):
    pass


def _header(data, path):
    fields = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data section")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.rstrip(":"), position
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables declared")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawError(f"{path}: unreadable variable line {parts}")
                names.append(parts[1])
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()


def read(path):
    """Return (names, array) of the first plot; complex data stays complex."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not data:
        raise RawError(f"{path}: empty file")

    fields, names, kind, position = _header(data, path)
    if "No. Points" not in fields:
        raise RawError(f"{path}: no point count in the header")
    points = int(fields["No. Points"])
    columns = len(names)
    is_complex = "complex" in fields.get("Flags", "")

    if kind == "Binary":
        dtype = np.complex128 if is_complex else np.float64
        need = points * columns * np.dtype(dtype).itemsize
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(
                f"{path}: truncated, {len(body)} of {need} data bytes for {points} points")
        values = np.frombuffer(body, dtype=dtype).reshape(points, columns)
        return names, values.copy()

    tokens = data[position:].decode("ascii", "replace").split()
    values = np.zeros((points, columns), dtype=np.complex128 if is_complex else np.float64)
    index = 0
    for point in range(points):
        for column in range(columns):
            if column == 0:
                index += 1
            if index >= len(tokens):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            token = tokens[index]
            index += 1
            if is_complex:
                real, imaginary = token.split(",")
                values[point, column] = complex(float(real), float(imaginary))
            else:
                values[point, column] = float(token)
    return names, values


def column(names, values, name):
    lowered = [n.lower() for n in names]
    if name.lower() not in lowered:
        raise RawError(f"no vector {name!r}; the file has {', '.join(names)}")
    return values[:, lowered.index(name.lower())]
