from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    is_complex: bool
    points: int
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors)
            raise RawFileError(f"{self.path}: no vector '{key}' (the file holds {known})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def require(self, *names):
        return [self[name] for name in names]


def read(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None

    header, data, is_binary = _split(path, content)
    fields, variables = _parse_header(path, header)
    is_complex, points = _check_fields(path, fields, variables)

    if is_binary:
        values = _binary_values(path, data, len(variables), points, is_complex)
    else:
        values = _ascii_values(path, data, variables, points, is_complex)

    vectors = {}
    for column, name in enumerate(variables):
        vector = values[:, column]
        bad = np.flatnonzero(~np.isfinite(vector))
        if bad.size:
            raise RawFileError(f"{path}: vector '{name}' is not finite at point {bad[0]} ({vector[bad[0]]})")
        vectors[name] = vector

    return Plot(path, fields.get("title", ""), fields["plotname"], is_complex, points, vectors)


# header and data
def _split(path, content):
    if not content:
        raise RawFileError(f"{path}: file is empty")

    position = 0
    lines = []
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header is cut short, no 'Binary:' or 'Values:' line")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        marker = line.strip().lower()
        if marker in ("binary:", "values:"):
            return lines, content[position:], marker == "binary:"
        lines.append(line)


def _parse_header(path, lines):
    fields = {}
    variables = []
    in_variables = False

    for number, line in enumerate(lines, start=1):
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            variables.append(_variable(path, number, line, len(variables)))
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon or not key.strip() or not key.strip()[0].isalpha():
            raise RawFileError(f"{path}: garbled header at line {number} ({line[:40]!r})")
        key = key.strip().lower()
        value = value.strip()

        if key == "variables":
            if variables:
                raise RawFileError(f"{path}: header lists its variables twice")
            in_variables = True
            if value:
                variables.append(_variable(path, number, value, 0))
        elif key in fields:
            raise RawFileError(f"{path}: header repeats '{key}' at line {number}")
        else:
            fields[key] = value

    return fields, variables


def _variable(path, number, line, expected_index):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(expected_index):
        raise RawFileError(f"{path}: garbled variable line {number} ({line.strip()[:40]!r})")
    return parts[1].lower()


def _check_fields(path, fields, variables):
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")

    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count in the header") from None

    if count < 1 or points < 1:
        raise RawFileError(f"{path}: header gives {count} variables and {points} points")
    if len(variables) != count:
        raise RawFileError(f"{path}: header announces {count} variables but lists {len(variables)}")
    if len(set(variables)) != count:
        raise RawFileError(f"{path}: header lists a variable twice")
    return is_complex, points


def _binary_values(path, data, count, points, is_complex):
    width = 2 if is_complex else 1
    expected = points * count * width * 8
    if len(data) != expected:
        found = len(data) / (count * width * 8)
        raise RawFileError(
            f"{path}: binary data holds {len(data)} bytes ({found:g} points), "
            f"header announces {points} points ({expected} bytes)")

    values = np.frombuffer(data, dtype="<f8").reshape(points, count * width)
    if is_complex:
        return values[:, 0::2] + 1j * values[:, 1::2]
    return values.copy()


def _ascii_values(path, data, variables, points, is_complex):
    count = len(variables)
    tokens = data.decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        found = len(tokens) / (count + 1)
        raise RawFileError(
            f"{path}: ascii data holds {len(tokens)} fields ({found:g} points), "
            f"header announces {points} points ({expected} fields)")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    for index, token in enumerate(table[:, 0]):
        if token != str(index):
            raise RawFileError(f"{path}: point {index} is numbered {token!r}")

    try:
        if is_complex:
            pairs = [token.split(",") for token in table[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            numbers = np.array(pairs, dtype=float)
            return (numbers[:, 0] + 1j * numbers[:, 1]).reshape(points, count)
        return table[:, 1:].astype(float)
    except ValueError:
        pass

    # locate the bad value for the message
    for index in range(points):
        for column in range(count):
            token = table[index, column + 1]
            if not _is_number(token, is_complex):
                raise RawFileError(
                    f"{path}: value {token!r} of vector '{variables[column]}' at point {index} "
                    "is not a number")
    raise RawFileError(f"{path}: ascii data could not be read")


def _is_number(token, is_complex):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True
