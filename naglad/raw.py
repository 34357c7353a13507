"""ngspice raw file reader"""
import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    # parse the text header
    header = {}
    names = []
    position = 0
    binary = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    for key in ("No. Variables", "No. Points", "Flags"):
        if key not in header:
            raise RawError(f"{path}: header lacks '{key}'")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    is_complex = "complex" in header["Flags"].lower()
    if len(names) != count or points <= 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables, {points} points")

    # read the values
    if binary:
        dtype = np.complex128 if is_complex else np.float64
        need = count * points * np.dtype(dtype).itemsize
        body = data[position:position + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} data bytes")
        table = np.frombuffer(body, dtype=dtype).reshape(points, count)
    else:
        tokens = data[position:].decode("latin-1").split()
        per_point = count + 1
        if len(tokens) < per_point * points:
            raise RawError(f"{path}: truncated, {len(tokens)} of {per_point * points} values")
        rows = []
        for index in range(points):
            chunk = tokens[index * per_point + 1:(index + 1) * per_point]
            if is_complex:
                rows.append([complex(*map(float, item.split(","))) for item in chunk])
            else:
                rows.append([float(item) for item in chunk])
        table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}
