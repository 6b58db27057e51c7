import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


# ngspice wraps device parameters in i() or v() by their unit, and the wrapper is dropped here
# so that a vector keeps the name it was saved under
_WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


def _name(text):
    match = _WRAPPED.match(text)
    return match.group(1) if match else text


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: not a binary ngspice raw file, no 'Binary:' line")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: cannot parse the variable line {line!r}")
            names.append(_name(words[1]))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if fields.get("Flags") != "real":
        raise RawError(f"{path}: only real data is read, the file has flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks the variable or point count") from None
    if count != len(names):
        raise RawError(f"{path}: the header names {len(names)} variables but counts {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: variable names repeat")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables take {expected}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
