"""Reader for ngspice raw files (binary or ascii, real data)."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return a dict of lower-case vector name to numpy array."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    header_end = None
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        index = data.find(marker)
        if index >= 0:
            header_end = index + len(marker)
            break
    if header_end is None:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = data[:header_end].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if line.startswith(("Binary:", "Values:")):
            break
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not supported")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if kind == "binary":
        body = np.frombuffer(data, dtype="<f8", offset=header_end)
        if body.size < count * points:
            raise RawError(f"{path}: {body.size} values, {count * points} expected")
        table = body[: count * points].reshape(points, count)
    else:
        values = data[header_end:].decode("latin-1").split()
        numbers = []
        for token in values:
            try:
                numbers.append(float(token))
            except ValueError:
                continue
        rows = len(numbers) // (count + 1)
        if rows < points:
            raise RawError(f"{path}: {rows} points, {points} expected")
        table = np.array(numbers[: points * (count + 1)]).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(vectors, name):
    key = name.lower()
    inner = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key
    for candidate in (key, inner, f"v({inner})", f"{inner}#branch"):
        if candidate in vectors:
            return vectors[candidate]
    raise RawError(f"no vector {name}")
