# ----------------------------------------------------------------------------
# rawfile.py    reader of ngspice binary raw files
# ----------------------------------------------------------------------------

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """The first plot of an ngspice binary raw file, as a dict of vectors."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: bad variable line: {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks its counts")
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    if "time" in vectors:
        vectors["time"] = np.abs(vectors["time"])
    return vectors

