import re
from pathlib import Path

import numpy as np

FIELDS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option"}


class RawFileError(ValueError):
    pass


def _header(data, path):
    fields = {}
    names = []
    position = 0
    in_variables = False
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Values or Binary section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, colon, rest = line.partition(":")
        key = key.strip().lower()

        if colon and key in ("values", "binary") and not rest.strip():
            return fields, names, key, position
        if colon and key == "variables" and not rest.strip():
            in_variables = True
            continue
        if colon and key in FIELDS and not line[0].isspace():
            in_variables = False
            fields[key] = rest.strip()
            continue
        if in_variables and line[:1].isspace():
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawFileError(f"{path}: unparsed variable line {line[:60]!r}")
            names.append(words[1].lower())
            continue
        if not line.strip():
            continue
        raise RawFileError(f"{path}: unparsed header line {line[:60]!r}")

    raise RawFileError(f"{path}: no Values or Binary section")


def _count(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is {fields[key]!r}, not a count") from None


def _ascii(text, variables, points, path):
    words = text.split()
    per_point = variables + 1
    if len(words) < points * per_point:
        raise RawFileError(f"{path}: {len(words) // per_point} complete points of the {points} that the header gives")
    if len(words) > points * per_point:
        raise RawFileError(f"{path}: data runs on past {points} points (a second plot is not read)")

    try:
        table = np.array(words, dtype=float).reshape(points, per_point)
    except ValueError as error:
        raise RawFileError(f"{path}: unparsed value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices are out of sequence")
    return table[:, 1:]


def _binary(data, variables, points, path):
    size = variables * points * 8
    if len(data) < size:
        raise RawFileError(f"{path}: binary block holds {len(data)} bytes, {size} expected for {points} points")
    if len(data) > size:
        raise RawFileError(f"{path}: data runs on past {points} points (a second plot is not read)")
    return np.frombuffer(data, dtype="<f8").reshape(points, variables).copy()


def read(path):
    """Variables of a real ngspice raw file (ASCII or binary), keyed by lower-case name."""
    path = Path(path)
    data = path.read_bytes()
    fields, names, kind, start = _header(data, path)

    variables = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if variables != len(names) or not names:
        raise RawFileError(f"{path}: header gives {variables} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name is listed twice")
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported, only real (transient) data")
    if "real" not in flags:
        raise RawFileError(f"{path}: flags {fields.get('flags')!r} do not say real data")
    if points < 1:
        raise RawFileError(f"{path}: header gives no points")

    if kind == "values":
        table = _ascii(data[start:].decode("latin-1"), variables, points, path)
    else:
        table = _binary(data[start:], variables, points, path)

    result = {name: table[:, index] for index, name in enumerate(names)}
    if re.match(r"transient", fields.get("plotname", ""), re.I) and "time" not in result:
        result["time"] = table[:, 0]
    return result
