"""Reading ngspice's binary raw files."""

import numpy as np


class RawError(ValueError):
    """The raw file is missing or not what ngspice writes."""


def read(path):
    """{name: column} of the first plot of a binary raw file, names lower-case, v(...) taken off."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"can't read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    names, listing = [], False
    for line in header:
        if listing and line.startswith("\t"):
            names.append(line.split("\t")[2].lower())
            continue
        listing = line.startswith("Variables:")
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path} holds a complex plot")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    if count != len(names) or points == 0:
        raise RawError(f"{path} lists {len(names)} of {count} variables, {points} points")
    body = np.frombuffer(data, dtype="<f8", offset=marker + 8)
    if body.size < count * points:
        raise RawError(f"{path} ends after {body.size // count} of {points} points")
    table = body[:count * points].reshape(points, count)
    return {_plain(name): table[:, k] for k, name in enumerate(names)}


def _plain(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name
